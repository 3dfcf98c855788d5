// =============================================================================
// layout/mos.rs    multi-finger MOS devices and tie rings
// =============================================================================
// A device is drawn with its gates upright. Source and drain columns alternate
// from the left, source first, and every finger meets one GatPoly strap above
// the Activ, whose contacts land on a Metal1 pad. Coordinates are relative to
// the Activ's lower left corner.

use super::{Cell, Rect};
use crate::error::{Error, Result};
use crate::tech::Tech;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

/// Size as the kit's models take it: total width, length and fingers, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MosSize {
    pub w: i64,
    pub l: i64,
    pub ng: u32,
}

/// An error about one size field, keyed by its name (w, l or ng).
fn size_error(field: &str, reason: String) -> Error {
    Error { file: None, key: Some(field.to_string()), reason }
}

impl MosSize {
    pub fn finger_width(&self) -> i64 {
        self.w / i64::from(self.ng.max(1))
    }

    /// Refuses a size that the layout rules forbid, naming the rule.
    pub fn check(&self, tech: &Tech) -> Result<()> {
        let grid = tech.grid();
        let section = &tech.process.grid_section;
        if self.ng == 0 {
            return Err(size_error("ng", "ng = 0: a device needs at least one finger".into()));
        }
        if self.l % grid != 0 {
            return Err(size_error("l", format!("l = {} nm is off the {grid} nm grid (section {section})", self.l)));
        }
        let least_length = tech.rule("gate_length")?;
        if self.l < least_length {
            return Err(size_error(
                "l",
                format!(
                    "l = {} nm is under the least gate length of {least_length} nm ({})",
                    self.l,
                    tech.rule_name("gate_length")?
                ),
            ));
        }
        let ng = i64::from(self.ng);
        if self.w % ng != 0 || (self.w / ng) % grid != 0 {
            return Err(size_error(
                "w",
                format!("w / ng = {} nm / {ng} puts the finger off the {grid} nm grid (section {section})", self.w),
            ));
        }
        let least_finger = (tech.rule("cont_size")? + 2 * tech.rule("activ_enclose_cont")?)
            .max(tech.rule("activ_width")?);
        if self.finger_width() < least_finger {
            return Err(size_error(
                "w",
                format!(
                    "a finger {} nm wide is under {least_finger} nm, the least Activ that holds a contact ({}, {})",
                    self.finger_width(),
                    tech.rule_name("cont_size")?,
                    tech.rule_name("activ_enclose_cont")?
                ),
            ));
        }
        Ok(())
    }
}

// -----------------------------------------------------------------------------
// Device geometry
// -----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct MosDevice {
    pub polarity: Polarity,
    pub size: MosSize,
    pub activ: Rect,
    /// Centre of each source and drain column, left to right.
    pub columns: Vec<i64>,
    pub stripe_width: i64,
    /// Lower edge of each contact in a source or drain column.
    pub contacts_y: Vec<i64>,
    pub fingers: Vec<Rect>,
    pub strap: Rect,
    /// Left edge of each contact on the strap, and their lower edge.
    pub strap_contacts_x: Vec<i64>,
    pub strap_contact_y: i64,
    pub pad: Rect,
    grid: i64,
}

/// Evenly spaced positions of `size` across `room`, as many as fit, centred.
pub(super) fn spread(tech: &Tech, start: i64, room: i64, size: i64, space: i64) -> Vec<i64> {
    if room < size {
        return Vec::new();
    }
    let count = (room - size) / (size + space) + 1;
    let span = count * size + (count - 1) * space;
    let first = start + ((room - span) / 2).div_euclid(tech.grid()) * tech.grid();
    (0..count).map(|index| first + index * (size + space)).collect()
}

impl MosDevice {
    pub fn new(tech: &Tech, polarity: Polarity, size: MosSize) -> Result<MosDevice> {
        size.check(tech)?;
        let grid = tech.grid();
        let contact = tech.rule("cont_size")?;
        let contact_space = tech.rule("cont_space")?;
        let activ_enclosure = tech.rule("activ_enclose_cont")?;
        let to_gate = tech.rule("activ_cont_to_gate")?;
        let poly_enclosure = tech.rule("gatpoly_enclose_cont")?;
        let endcap = tech.rule("metal1_endcap_cont")?;
        let via = tech.rule("via1_size")?;
        let via_enclosure = tech.rule("metal1_enclose_via1")?;
        let via_endcap = tech.rule("metal1_endcap_via1")?;
        let metal1_space = tech.rule("metal1_space")?;

        // Source and drain columns between the fingers
        let finger = size.finger_width();
        let ng = i64::from(size.ng);
        let outer = (activ_enclosure + contact + to_gate).max(tech.rule("activ_extension")?);
        let inner = contact + 2 * to_gate;
        let pitch = size.l + inner;
        let width = 2 * outer + ng * size.l + (ng - 1) * inner;
        let activ = Rect::new(0, 0, width, finger);
        let first_column = outer - to_gate - contact / 2;
        let columns: Vec<i64> = (0..=ng).map(|index| first_column + index * pitch).collect();
        let poly_endcap = tech.rule("gatpoly_endcap")?;
        let fingers: Vec<Rect> = (0..ng)
            .map(|index| {
                let x = outer + index * pitch;
                Rect::new(x, -poly_endcap, x + size.l, 0)
            })
            .collect();
        let stripe_width = tech.rule("metal1_width")?.max(via + 2 * via_enclosure).max(contact);
        let contacts_y =
            spread(tech, activ_enclosure, finger - 2 * activ_enclosure, contact, contact_space);
        let stripe_top = contacts_y.last().copied().unwrap_or(0) + contact + endcap;

        // Gate strap above the Activ, clear of the stripes' Metal1
        let pad_height = via + 2 * via_enclosure;
        let contact_in_strap = poly_enclosure + contact / 2;
        let strap_bottom = [
            finger + tech.rule("gatpoly_space_activ")?,
            finger + tech.rule("poly_cont_to_activ")? - poly_enclosure,
            stripe_top + metal1_space + pad_height / 2 - contact_in_strap,
        ]
        .into_iter()
        .max()
        .unwrap_or_default();
        let strap_bottom = tech.snap_up(strap_bottom);
        let strap_height = contact + 2 * poly_enclosure;
        let centre = (width / 2).div_euclid(grid) * grid;
        let least_strap = contact + 2 * poly_enclosure;
        let strap_x0 = fingers[0].x0.min(centre - least_strap / 2);
        let strap_x1 = fingers[fingers.len() - 1].x1.max(centre + least_strap / 2);
        let strap = Rect::new(strap_x0, strap_bottom, strap_x1, strap_bottom + strap_height);
        let strap_contacts_x = spread(
            tech,
            strap.x0 + poly_enclosure,
            strap.width() - 2 * poly_enclosure,
            contact,
            contact_space,
        );
        let strap_contact_y = strap.y0 + poly_enclosure;
        let fingers = fingers.into_iter().map(|finger| Rect::new(finger.x0, finger.y0, finger.x1, strap.y0)).collect();

        // Pad over the strap contacts, long enough for a via and the least area
        let first = strap_contacts_x.first().copied().unwrap_or(centre);
        let last = strap_contacts_x.last().copied().unwrap_or(centre) + contact;
        let by_area = (tech.area("metal1_area")? + pad_height - 1) / pad_height;
        let least_length = (via + 2 * via_endcap).max(by_area);
        let least_length = (least_length + 2 * grid - 1) / (2 * grid) * 2 * grid;
        let pad_x0 = (first - endcap).min(centre - least_length / 2);
        let pad_x1 = (last + endcap).max(centre + least_length / 2);
        let pad_y = strap_contact_y + contact / 2;
        let pad = Rect::new(pad_x0, pad_y - pad_height / 2, pad_x1, pad_y + pad_height / 2);

        Ok(MosDevice {
            polarity,
            size,
            activ,
            columns,
            stripe_width,
            contacts_y,
            fingers,
            strap,
            strap_contacts_x,
            strap_contact_y,
            pad,
            grid,
        })
    }

    /// Lowest and highest y of a column's contacts, with Metal1 endcaps.
    pub fn stripe_span(&self, tech: &Tech) -> Result<(i64, i64)> {
        let contact = tech.rule("cont_size")?;
        let endcap = tech.rule("metal1_endcap_cont")?;
        let low = self.contacts_y.first().copied().unwrap_or(0) - endcap;
        let high = self.contacts_y.last().copied().unwrap_or(0) + contact + endcap;
        Ok((low, high))
    }

    pub fn stripe(&self, column: usize, bottom: i64, top: i64) -> Rect {
        let x = self.columns[column];
        Rect::new(x - self.stripe_width / 2, bottom, x + self.stripe_width / 2, top)
    }

    /// Where the gate's via lands, on the grid.
    pub fn gate_centre_x(&self) -> i64 {
        (self.activ.width() / 2).div_euclid(self.grid) * self.grid
    }

    pub fn gate_centre_y(&self) -> i64 {
        (self.pad.y0 + self.pad.y1) / 2
    }

    /// Every layer of the device placed at (dx, dy). The stripes run from
    /// `stripe_bottom` to the top contact, so that a caller can reach wires
    /// below the Activ; a tied-off device joins its gate pad to the outer
    /// source stripes.
    pub fn draw(&self, tech: &Tech, cell: &mut Cell, dx: i64, dy: i64, stripe_bottom: i64, tied_off: bool) -> Result<()> {
        let activ = tech.gds("activ")?;
        let gatpoly = tech.gds("gatpoly")?;
        let cont = tech.gds("cont")?;
        let metal1 = tech.gds("metal1")?;
        let contact = tech.rule("cont_size")?;
        let at = |rect: Rect| rect.shifted(dx, dy);

        cell.rect(activ, at(self.activ));
        for finger in &self.fingers {
            cell.rect(gatpoly, at(*finger));
        }
        cell.rect(gatpoly, at(self.strap));

        let (low, high) = self.stripe_span(tech)?;
        for (index, x) in self.columns.iter().enumerate() {
            for y in &self.contacts_y {
                cell.rect(cont, at(Rect::new(x - contact / 2, *y, x + contact / 2, y + contact)));
            }
            cell.rect(metal1, at(self.stripe(index, stripe_bottom.min(low), high)));
        }
        for x in &self.strap_contacts_x {
            let y = self.strap_contact_y;
            cell.rect(cont, at(Rect::new(*x, y, x + contact, y + contact)));
        }
        cell.rect(metal1, at(self.pad));

        if tied_off {
            let last = self.columns.len() - 1;
            for column in [0, last] {
                let stripe = self.stripe(column, high, self.pad.y1);
                cell.rect(metal1, at(stripe));
            }
            let left = self.stripe(0, 0, 1).x0;
            let right = self.stripe(last, 0, 1).x1;
            cell.rect(metal1, at(Rect::new(left, self.pad.y0, right, self.pad.y1)));
        }

        if self.polarity == Polarity::P {
            let psd = self.implant(tech)?;
            cell.rect(tech.gds("psd")?, at(psd));
        }
        Ok(())
    }

    /// The pSD of a PMOS: around the Activ and past the gates' ends.
    pub fn implant(&self, tech: &Tech) -> Result<Rect> {
        let side = tech.rule("psd_enclose_nwell")?;
        let ends = tech.rule("psd_enclose_pgate")?.max(side);
        Ok(Rect::new(self.activ.x0 - side, self.activ.y0 - ends, self.activ.x1 + side, self.activ.y1 + ends))
    }

    /// Lowest and highest y of anything drawn, for a stripe bottom of `stripe_bottom`.
    pub fn extent_y(&self, tech: &Tech, stripe_bottom: i64) -> Result<(i64, i64)> {
        let (low, _) = self.stripe_span(tech)?;
        let mut bottom = self.fingers[0].y0.min(stripe_bottom.min(low));
        let mut top = self.strap.y1.max(self.pad.y1);
        if self.polarity == Polarity::P {
            let implant = self.implant(tech)?;
            bottom = bottom.min(implant.y0);
            top = top.max(implant.y1);
        }
        Ok((bottom, top))
    }
}

// -----------------------------------------------------------------------------
// Tie rings
// -----------------------------------------------------------------------------

/// A tie ring: Activ and Metal1 of equal width, with a contact row along it.
#[derive(Clone, Debug)]
pub struct TieRing {
    pub outer: Rect,
    pub width: i64,
}

impl TieRing {
    /// The ring whose inner edge is `inner`.
    pub fn around(tech: &Tech, inner: Rect) -> Result<TieRing> {
        let width = tech.rule("cont_size")? + 2 * tech.rule("activ_enclose_cont")?;
        let width = width.max(tech.rule("via1_size")? + 2 * tech.rule("metal1_endcap_via1")?);
        Ok(TieRing { outer: inner.grow(width), width })
    }

    pub fn inner(&self) -> Rect {
        self.outer.grow(-self.width)
    }

    /// The four sides: bottom and top full length, left and right between them.
    pub fn sides(&self) -> [Rect; 4] {
        let (o, w) = (self.outer, self.width);
        [
            Rect::new(o.x0, o.y0, o.x1, o.y0 + w),
            Rect::new(o.x0, o.y1 - w, o.x1, o.y1),
            Rect::new(o.x0, o.y0 + w, o.x0 + w, o.y1 - w),
            Rect::new(o.x1 - w, o.y0 + w, o.x1, o.y1 - w),
        ]
    }

    /// x of the centre line of the left and right sides.
    pub fn centre_x(&self) -> (i64, i64) {
        (self.outer.x0 + self.width / 2, self.outer.x1 - self.width / 2)
    }

    /// Draws the ring; a p tie gets its pSD, an n tie lies in a well drawn by the caller.
    pub fn draw(&self, tech: &Tech, cell: &mut Cell, polarity: Polarity) -> Result<()> {
        let contact = tech.rule("cont_size")?;
        let space = tech.rule("cont_space")?;
        let enclosure = tech.rule("activ_enclose_cont")?;
        for side in self.sides() {
            cell.rect(tech.gds("activ")?, side);
            cell.rect(tech.gds("metal1")?, side);
            let horizontal = side.width() >= side.height();
            let (start, room) = if horizontal {
                (side.x0 + enclosure, side.width() - 2 * enclosure)
            } else {
                (side.y0 + space, side.height() - 2 * space)
            };
            for at in spread(tech, start, room, contact, space) {
                let rect = if horizontal {
                    Rect::centred(at + contact / 2, (side.y0 + side.y1) / 2, contact, contact)
                } else {
                    Rect::centred((side.x0 + side.x1) / 2, at + contact / 2, contact, contact)
                };
                cell.rect(tech.gds("cont")?, rect);
            }
        }
        if polarity == Polarity::P {
            let least = (tech.rule("psd_width")? - self.width + 1) / 2;
            let over_contact = tech.rule("psd_overlap_cont")? - enclosure;
            let grow = tech.snap_up(tech.rule("psd_enclose_pwell")?.max(least).max(over_contact));
            for side in self.sides() {
                cell.rect(tech.gds("psd")?, side.grow(grow));
            }
        }
        Ok(())
    }
}
