// =============================================================================
// mirror_array/layout.rs    drawing of the mirror array
// =============================================================================
// Every row holds the same horizontal Metal2 tracks: the rail and one drain
// track for each member over the Activ, and the gate track over the gate
// pads. Each unit reaches its tracks through Via1 on its own stripes, so every
// member sees the same wiring. The tracks end on vertical Metal1 buses at
// both sides, and the rail's on the tie ring.

use super::{MirrorArray, GATE, GROUND};
use crate::error::{Error, Result};
use crate::layout::mos::{MosDevice, Polarity, TieRing};
use crate::layout::{Cell, Obstruction, PinShape, PinUse, Rect};
use crate::tech::Tech;

// -----------------------------------------------------------------------------
// Geometry
// -----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Geometry {
    pub device: MosDevice,
    pub pitch_x: i64,
    pub pitch_y: i64,
    pub stripe_bottom: i64,
    /// Lower edge of each track in a row, relative to the Activ: the rail
    /// first, then the members in their order.
    pub tracks_y: Vec<i64>,
    pub gate_track_y: i64,
    pub track_width: i64,
    pub track_x: (i64, i64),
    /// Buses of the gate and the members, nearest the array first, each
    /// as (net, left, right).
    pub buses: Vec<(String, Rect, Rect)>,
    pub units_box: Rect,
    pub ring: TieRing,
    /// The pSD over every unit of a PMOS array, in one piece.
    pub implant: Option<Rect>,
    pub well: Option<Rect>,
    pub substrate_ring: Option<TieRing>,
}

fn round_up(value: i64, step: i64) -> i64 {
    (value + step - 1).div_euclid(step) * step
}

impl MirrorArray {
    pub fn geometry(&self, tech: &Tech) -> Result<Geometry> {
        let grid = tech.grid();
        let device = MosDevice::new(tech, self.spec.polarity, self.spec.size)?;
        let via = tech.rule("via1_size")?;
        let track_width = tech.rule("metal2_width")?.max(via + 2 * tech.rule("metal2_enclose_via1")?);
        let track_pitch = track_width + tech.rule("metal2_space")?;
        let via_endcap = tech.rule("metal1_endcap_via1")?;
        let metal1_space = tech.rule("metal1_space")?;

        // Track band over the Activ, moved down where the stripes end too low
        let tracks = self.spec.members.len() as i64 + 1;
        let band = tracks * track_pitch - tech.rule("metal2_space")?;
        let (stripe_low, stripe_high) = device.stripe_span(tech)?;
        let inset = (track_width - via) / 2;
        let finger = device.activ.height();
        let centred_top = round_up(finger / 2 + band / 2, grid);
        let band_top = centred_top.min(stripe_high - via_endcap + inset);
        let band_bottom = band_top - band;
        let stripe_bottom = stripe_low.min(band_bottom + inset - via_endcap);
        let tracks_y: Vec<i64> = (0..tracks).map(|index| band_bottom + index * track_pitch).collect();
        let gate_track_y = device.gate_centre_y() - track_width / 2;
        if gate_track_y < band_top + tech.rule("metal2_space")? {
            return Err(Error::new("the gate track does not clear the drain tracks"));
        }

        // Pitches that keep every layer of neighbouring units apart
        let (low, high) = device.extent_y(tech, stripe_bottom)?;
        let stripe_inset = device.stripe(0, 0, 1).x0;
        let gap_x = [tech.rule("activ_space")?, metal1_space - 2 * stripe_inset]
            .into_iter()
            .max()
            .unwrap_or_default();
        let pitch_x = round_up(device.activ.width() + gap_x, grid);
        let poly_low = device.fingers[0].y0;
        let pitch_y = [
            device.strap.y1 + tech.rule("gatpoly_space")? - poly_low,
            device.strap.y1 + tech.rule("gatpoly_space_activ")?,
            device.pad.y1 + metal1_space - stripe_bottom,
            gate_track_y + track_width + tech.rule("metal2_space")? - band_bottom,
            finger + tech.rule("activ_space")?,
        ]
        .into_iter()
        .max()
        .unwrap_or_default();
        let pitch_y = round_up(pitch_y, 2 * grid);

        // Units and their bounding box
        let rows = self.pattern.rows as i64;
        let cols = self.pattern.cols as i64;
        let last_x = (cols - 1) * pitch_x;
        let last_y = (rows - 1) * pitch_y;
        let units_box = Rect::new(0, low, last_x + device.activ.width(), last_y + high);
        let activ_box = Rect::new(0, 0, last_x + device.activ.width(), last_y + finger);

        // Buses of the gate and the members, mirrored on both sides
        let bus_width = tech.rule("metal1_width")?.max(via + 2 * tech.rule("metal1_enclose_via1")?);
        let mut nets = vec![GATE.to_string()];
        nets.extend(self.spec.members.iter().map(|member| member.name.clone()));
        let lowest_via = tracks_y[0] + inset;
        let highest_via = last_y + gate_track_y + track_width - inset;
        let bus_y0 = lowest_via - via_endcap;
        let bus_y1 = highest_via + via_endcap;
        let bus_pitch = (bus_width + metal1_space).max(via + tech.rule("via1_space")?);
        let mut buses = Vec::new();
        for (index, net) in nets.iter().enumerate() {
            let offset = stripe_inset - metal1_space - index as i64 * bus_pitch;
            let left = Rect::new(offset - bus_width, bus_y0, offset, bus_y1);
            let right_x = activ_box.x1 - offset;
            let right = Rect::new(right_x, bus_y0, right_x + bus_width, bus_y1);
            buses.push((net.clone(), left, right));
        }

        // Tie ring of the rail around everything
        let activ_clearance = match self.spec.polarity {
            Polarity::N => {
                let implant = tech.rule("psd_space_ngate")?.max(tech.rule("psd_space_nactiv")?);
                implant + tech.rule("psd_enclose_pwell")?
            }
            Polarity::P => tech.rule("psd_enclose_pgate")? + tech.rule("psd_space_nactiv_nw")?,
        }
        .max(tech.rule("activ_space")?);
        let mut inner = activ_box.grow(activ_clearance);
        let poly_box = Rect::new(0, poly_low, activ_box.x1, last_y + device.strap.y1);
        inner = inner.union(&poly_box.grow(tech.rule("gatpoly_space_activ")?));
        for (_, left, right) in &buses {
            inner = inner.union(&left.grow(metal1_space)).union(&right.grow(metal1_space));
        }
        let implant = match self.spec.polarity {
            Polarity::N => None,
            Polarity::P => {
                let one = device.implant(tech)?;
                Some(Rect::new(one.x0, one.y0, last_x + one.x1, last_y + one.y1))
            }
        };
        if let Some(implant) = implant {
            inner = inner.union(&implant.grow(tech.rule("psd_space_nactiv_nw")?));
        }
        let inner = Rect::new(
            round_down(inner.x0, grid),
            round_down(inner.y0, grid),
            round_up(inner.x1, grid),
            round_up(inner.y1, grid),
        );
        let ring = TieRing::around(tech, inner)?;

        // Well and substrate ring of a PMOS array
        let (well, substrate_ring) = match self.spec.polarity {
            Polarity::N => (None, None),
            Polarity::P => {
                let well = ring.outer.grow(tech.rule("nwell_enclose_ntap")?);
                let well = well.union(&activ_box.grow(tech.rule("nwell_enclose_pactiv")?));
                let substrate = TieRing::around(tech, well.grow(tech.rule("nwell_space_ptap")?))?;
                (Some(well), Some(substrate))
            }
        };

        // Tracks reach the ring's centre line on both sides
        let (left_centre, right_centre) = ring.centre_x();
        let reach = via / 2 + tech.rule("metal2_endcap_via1")?;
        let track_x = (left_centre - reach, right_centre + reach);

        // Every device within the latch-up reach of the ring
        let reach_limit = tech.rule("tie_reach")?;
        let inner = ring.inner();
        let farthest = (inner.width().min(inner.height()) + 1) / 2;
        if farthest > reach_limit {
            return Err(Error {
                file: None,
                key: Some("ng".to_string()),
                reason: format!(
                    "the array centre lies {farthest} nm from its tie ring, beyond the {reach_limit} nm of {}; fewer or narrower fingers would bring it within reach",
                    tech.rule_name("tie_reach")?
                ),
            });
        }

        Ok(Geometry {
            device,
            pitch_x,
            pitch_y,
            stripe_bottom,
            tracks_y,
            gate_track_y,
            track_width,
            track_x,
            buses,
            units_box,
            ring,
            implant,
            well,
            substrate_ring,
        })
    }

    // -------------------------------------------------------------------------
    // Drawing
    // -------------------------------------------------------------------------

    pub fn layout(&self, tech: &Tech) -> Result<Cell> {
        let geometry = self.geometry(tech)?;
        let device = &geometry.device;
        let mut cell = Cell::new(&self.spec.cell);
        let metal1 = tech.gds("metal1")?;
        let metal2 = tech.gds("metal2")?;
        let via1 = tech.gds("via1")?;
        let via = tech.rule("via1_size")?;
        let (x0, x1) = geometry.track_x;
        let width = geometry.track_width;

        // Units and their vias
        for unit in &self.units {
            let dx = unit.col as i64 * geometry.pitch_x;
            let dy = unit.row as i64 * geometry.pitch_y;
            device.draw(tech, &mut cell, dx, dy, geometry.stripe_bottom, unit.member.is_none())?;
            for column in 0..device.columns.len() {
                let source = column % 2 == 0;
                let track = match unit.member {
                    Some(member) if !source => member + 1,
                    _ => 0,
                };
                let x = dx + device.columns[column];
                let y = dy + geometry.tracks_y[track] + width / 2;
                cell.rect(via1, Rect::centred(x, y, via, via));
            }
            if unit.member.is_some() {
                let x = dx + device.gate_centre_x();
                let y = dy + geometry.gate_track_y + width / 2;
                cell.rect(via1, Rect::centred(x, y, via, via));
            }
        }

        // Tracks of every row
        for row in 0..self.pattern.rows {
            let dy = row as i64 * geometry.pitch_y;
            for y in geometry.tracks_y.iter().chain([&geometry.gate_track_y]) {
                cell.rect(metal2, Rect::new(x0, dy + y, x1, dy + y + width));
            }
        }

        // Buses, each met by its track in every row
        for (index, (_, left, right)) in geometry.buses.iter().enumerate() {
            cell.rect(metal1, *left);
            cell.rect(metal1, *right);
            for row in 0..self.pattern.rows {
                let dy = row as i64 * geometry.pitch_y;
                let track = if index == 0 { geometry.gate_track_y } else { geometry.tracks_y[index] };
                let y = dy + track + width / 2;
                for bus in [left, right] {
                    cell.rect(via1, Rect::centred((bus.x0 + bus.x1) / 2, y, via, via));
                }
            }
        }

        // Rail tracks onto the ring
        let (left_centre, right_centre) = geometry.ring.centre_x();
        for row in 0..self.pattern.rows {
            let y = row as i64 * geometry.pitch_y + geometry.tracks_y[0] + width / 2;
            for x in [left_centre, right_centre] {
                cell.rect(via1, Rect::centred(x, y, via, via));
            }
        }

        // Ties and well
        match self.spec.polarity {
            Polarity::N => geometry.ring.draw(tech, &mut cell, Polarity::P)?,
            Polarity::P => {
                // One implant over all units, so that no notch is left between rows
                let implant = geometry.implant.ok_or_else(|| Error::new("a PMOS array needs its implant"))?;
                cell.rect(tech.gds("psd")?, implant);
                geometry.ring.draw(tech, &mut cell, Polarity::N)?;
                let well = geometry.well.ok_or_else(|| Error::new("a PMOS array needs its well"))?;
                cell.rect(tech.gds("nwell")?, well);
                if let Some(substrate) = &geometry.substrate_ring {
                    substrate.draw(tech, &mut cell, Polarity::P)?;
                }
            }
        }

        self.draw_ports(tech, &geometry, &mut cell)?;
        cell.normalise();
        Ok(cell)
    }

    fn draw_ports(&self, tech: &Tech, geometry: &Geometry, cell: &mut Cell) -> Result<()> {
        let metal1 = tech.lef_name("metal1")?;
        let metal2 = tech.lef_name("metal2")?;
        let pin = tech.gds("metal1_pin")?;
        let text = tech.gds("metal1_text")?;

        for (net, left, right) in &geometry.buses {
            for bus in [left, right] {
                cell.rect(pin, *bus);
                cell.pins.push(PinShape { net: net.clone(), lef_layer: metal1.clone(), rect: *bus, pin_use: PinUse::Signal });
            }
            cell.label(text, net, (left.x0 + left.x1) / 2, (left.y0 + left.y1) / 2);
        }

        let mut rings = vec![(self.rail(), &geometry.ring)];
        if let Some(substrate) = &geometry.substrate_ring {
            rings.push((GROUND, substrate));
        }
        for (net, ring) in rings {
            let pin_use = if net == GROUND { PinUse::Ground } else { PinUse::Power };
            for side in ring.sides() {
                cell.rect(pin, side);
                cell.pins.push(PinShape { net: net.to_string(), lef_layer: metal1.clone(), rect: side, pin_use });
            }
            let bottom = ring.sides()[0];
            cell.label(text, net, (bottom.x0 + bottom.x1) / 2, (bottom.y0 + bottom.y1) / 2);
        }

        // Stripes and pads are covered, and so are the tracks
        let stripes = cell
            .shapes_on(tech.gds("metal1")?)
            .filter(|rect| geometry.units_box.contains(rect))
            .copied()
            .reduce(|a, b| a.union(&b))
            .ok_or_else(|| Error::new("the array has no stripes"))?;
        cell.obstructions.push(Obstruction { lef_layer: metal1, rect: stripes });
        let tracks = cell
            .shapes_on(tech.gds("metal2")?)
            .copied()
            .reduce(|a, b| a.union(&b))
            .ok_or_else(|| Error::new("the array has no tracks"))?;
        cell.obstructions.push(Obstruction { lef_layer: metal2, rect: tracks });

        cell.ports = self.ports();
        Ok(())
    }
}

fn round_down(value: i64, step: i64) -> i64 {
    value.div_euclid(step) * step
}
