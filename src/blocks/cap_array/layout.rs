// =============================================================================
// cap_array/layout.rs    drawing of the cap array
// =============================================================================
// Every bottom plate lies on one Metal5 sheet, which is vss. Each unit's top
// plate is TopMetal1 over Vmim and meets its net's TopMetal2 strap through one
// TopVia2 at the same place in every unit. A strap runs only in the columns
// that hold its net and ends on a TopMetal1 bus above the array, because a
// strap over the whole array would couple C2 to C1 by a sixth of C2.

use super::{CapArray, GROUND};
use crate::error::{Error, Result};
use crate::layout::{Cell, Obstruction, PinShape, PinUse, Rect};
use crate::tech::Tech;

// -----------------------------------------------------------------------------
// Geometry
// -----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Geometry {
    pub pitch_x: i64,
    pub pitch_y: i64,
    pub plate_inset: i64,
    pub landing_y: i64,
    pub vias_x: Vec<i64>,
    pub vias_y: Vec<i64>,
    pub strap_x: Vec<i64>,
    pub straps: Vec<Vec<Rect>>,
    pub array: Rect,
    pub buses: Vec<Rect>,
    pub sheet: Rect,
}

/// Via positions along a side: as many as fit between the margins, centred.
fn via_row(tech: &Tech, side: &str, length: i64, margin: i64, size: i64, space: i64) -> Result<Vec<i64>> {
    let room = length - 2 * margin;
    if room < size {
        return Err(side_error(side, format!("a unit side of {length} nm holds no Vmim")));
    }
    let count = (room - size) / (size + space) + 1;
    let span = count * size + (count - 1) * space;
    let start = margin + ((room - span) / 2).div_euclid(tech.grid()) * tech.grid();
    Ok((0..count).map(|index| start + index * (size + space)).collect())
}

/// Midpoint of two coordinates, on the grid.
fn middle(tech: &Tech, low: i64, high: i64) -> i64 {
    low + ((high - low) / 2).div_euclid(tech.grid()) * tech.grid()
}

/// An error about one side of the unit, keyed by its field of the array table.
fn side_error(side: &str, reason: String) -> Error {
    Error { file: None, key: Some(side.to_string()), reason }
}

impl CapArray {
    pub fn geometry(&self, tech: &Tech) -> Result<Geometry> {
        let grid = tech.grid();
        let width = self.spec.unit_width_nm;
        let height = self.spec.unit_height_nm;
        let gap = tech.rule("mim_space")?;
        let pitch_x = width + gap;
        let pitch_y = height + gap;

        // Plates of different nets keep the TopMetal1 space across the MIM gap
        let tm1_space = tech.rule("topmetal1_space")?;
        let plate_inset = tech.snap_up(((tm1_space - gap).max(0) + 1) / 2);

        // Vmim array inside the plate
        let via = tech.rule("topvia1_size")?;
        let margin = (plate_inset + tech.rule("tm1_enclose_tv1")?).max(tech.rule("mim_enclose_via")?);
        let space = tech.rule("topvia1_space")?;
        let vias_x = via_row(tech, "unit_width", width, margin, via, space)?;
        let vias_y = via_row(tech, "unit_height", height, margin, via, space)?;

        // The plate is a TopMetal1 wire and lands a TopVia2
        let landing = tech.rule("topvia2_size")? / 2 + tech.rule("tm1_enclose_tv2")?;
        let least_plate = tech.rule("topmetal1_width")?.max(2 * landing);
        for (side, length) in [("unit_width", width), ("unit_height", height)] {
            if length - 2 * plate_inset < least_plate {
                return Err(side_error(
                    side,
                    format!("a unit side of {length} nm is under the least of {} nm", least_plate + 2 * plate_inset),
                ));
            }
        }

        // Landings on the grid, half a grid step low where the height is odd
        let landing_y = middle(tech, 0, height);

        // Straps spread evenly over the column pitch, across columns too, with
        // the ground strap between the members' as a shield
        let straps = self.nets.len() as i64;
        let ground = self.nets.len() - 1;
        let mut slots: Vec<usize> = (0..ground).collect();
        slots.insert(ground.div_ceil(2), ground);
        let strap_width = tech.rule("topmetal2_width")?;
        let strap_pitch = (pitch_x / straps).div_euclid(2 * grid) * 2 * grid;
        let strap_space = tech.rule("topmetal2_space")?;
        let least_pitch = strap_width + strap_space;
        let slot_x: Vec<i64> =
            (0..straps).map(|index| -gap / 2 + strap_pitch / 2 + index * strap_pitch).collect();
        let mut strap_x = vec![0; slots.len()];
        for (slot, net) in slots.iter().enumerate() {
            strap_x[*net] = slot_x[slot];
        }
        let fits = strap_pitch >= least_pitch
            && slot_x.first().is_some_and(|x| x - landing >= plate_inset)
            && slot_x.last().is_some_and(|x| x + landing <= width - plate_inset);
        if !fits {
            return Err(side_error(
                "unit_width",
                format!(
                    "a unit {width} nm wide cannot carry {straps} TopMetal2 straps, which need {} nm",
                    straps * least_pitch - gap
                ),
            ));
        }

        // Array and buses, ground nearest the array over the Metal5 sheet
        let rows = self.pattern.rows as i64;
        let cols = self.pattern.cols as i64;
        let array = Rect::new(0, 0, cols * pitch_x - gap, rows * pitch_y - gap);
        let bus_height = [
            tech.rule("topmetal1_width")?,
            2 * landing,
            via + 2 * tech.rule("tm1_enclose_tv1")?,
        ]
        .into_iter()
        .max()
        .unwrap_or_default();
        let first_gap = tech.rule("topmetal1_to_mim")?.max(tm1_space - plate_inset);
        let mut order = vec![ground];
        order.extend(0..ground);
        let mut buses = vec![Rect::new(0, 0, 0, 0); self.nets.len()];
        let mut bottom = array.y1 + first_gap;
        for net in order {
            let (first, last) = self.columns_of(net);
            let left = first as i64 * pitch_x + strap_x[net] - landing;
            let right = last as i64 * pitch_x + strap_x[net] + landing;
            let (left, right) = if net == ground { (array.x0, array.x1) } else { (left, right) };
            buses[net] = Rect::new(left, bottom, right, bottom + bus_height);
            bottom += bus_height + tm1_space;
        }

        // Each strap from its lowest unit in the column up to its bus
        let mut straps_drawn = vec![Vec::new(); self.nets.len()];
        for col in 0..self.pattern.cols {
            for net in 0..self.nets.len() {
                let lowest = self.units.iter().filter(|unit| unit.col == col && unit.strap == net).map(|unit| unit.row).min();
                if let Some(row) = lowest {
                    let x = col as i64 * pitch_x + strap_x[net];
                    let y = row as i64 * pitch_y;
                    straps_drawn[net].push(Rect::new(x - strap_width / 2, y, x + strap_width / 2, buses[net].y1));
                }
            }
        }

        let enclosure = tech.rule("metal5_enclose_mim")?;
        let sheet = Rect::new(
            array.x0 - enclosure,
            array.y0 - enclosure,
            array.x1 + enclosure,
            (array.y1 + enclosure).max(buses[ground].y1),
        );

        Ok(Geometry { pitch_x, pitch_y, plate_inset, landing_y, vias_x, vias_y, strap_x, straps: straps_drawn, array, buses, sheet })
    }

    /// First and last column that hold units of a net.
    fn columns_of(&self, net: usize) -> (usize, usize) {
        let columns = self.units.iter().filter(|unit| unit.strap == net).map(|unit| unit.col);
        let first = columns.clone().min().unwrap_or(0);
        (first, columns.max().unwrap_or(first))
    }

    // -------------------------------------------------------------------------
    // Drawing
    // -------------------------------------------------------------------------

    pub fn layout(&self, tech: &Tech) -> Result<Cell> {
        let geometry = self.geometry(tech)?;
        let mut cell = Cell::new(&self.spec.cell);
        let width = self.spec.unit_width_nm;
        let height = self.spec.unit_height_nm;
        let metal5 = tech.gds("metal5")?;
        let mim = tech.gds("mim")?;
        let vmim = tech.gds("vmim")?;
        let topvia1 = tech.gds("topvia1")?;
        let topmetal1 = tech.gds("topmetal1")?;
        let topvia2 = tech.gds("topvia2")?;
        let topmetal2 = tech.gds("topmetal2")?;
        let via1_size = tech.rule("topvia1_size")?;
        let via2_size = tech.rule("topvia2_size")?;

        // Bottom plates
        cell.rect(metal5, geometry.sheet);

        // Units
        for unit in &self.units {
            let x0 = unit.col as i64 * geometry.pitch_x;
            let y0 = unit.row as i64 * geometry.pitch_y;
            let inset = geometry.plate_inset;
            cell.rect(mim, Rect::new(x0, y0, x0 + width, y0 + height));
            cell.rect(topmetal1, Rect::new(x0 + inset, y0 + inset, x0 + width - inset, y0 + height - inset));
            for x in &geometry.vias_x {
                for y in &geometry.vias_y {
                    cell.rect(vmim, Rect::new(x0 + x, y0 + y, x0 + x + via1_size, y0 + y + via1_size));
                }
            }
            let strap = x0 + geometry.strap_x[unit.strap];
            cell.rect(topvia2, Rect::centred(strap, y0 + geometry.landing_y, via2_size, via2_size));
        }

        // Straps and buses
        for (net, straps) in geometry.straps.iter().enumerate() {
            let bus = geometry.buses[net];
            for strap in straps {
                cell.rect(topmetal2, *strap);
                let x = (strap.x0 + strap.x1) / 2;
                cell.rect(topvia2, Rect::centred(x, middle(tech, bus.y0, bus.y1), via2_size, via2_size));
            }
        }
        for bus in &geometry.buses {
            cell.rect(topmetal1, *bus);
        }

        // Ground bus down to the sheet
        let ground = geometry.buses[self.nets.len() - 1];
        let enclose = tech.rule("tm1_enclose_tv1")?;
        let space = tech.rule("topvia1_space")?;
        let mut x = ground.x0 + enclose;
        while x + via1_size + enclose <= ground.x1 {
            let y = middle(tech, ground.y0, ground.y1);
            cell.rect(topvia1, Rect::centred(x + via1_size / 2, y, via1_size, via1_size));
            x += via1_size + space;
        }

        self.draw_ports(tech, &geometry, &mut cell)?;
        cell.normalise();
        Ok(cell)
    }

    fn draw_ports(&self, tech: &Tech, geometry: &Geometry, cell: &mut Cell) -> Result<()> {
        let topmetal1 = tech.lef_name("topmetal1")?;
        let topmetal2 = tech.lef_name("topmetal2")?;
        let metal5 = tech.lef_name("metal5")?;

        for (net, bus) in self.nets.iter().zip(&geometry.buses) {
            let centre_y = (bus.y0 + bus.y1) / 2;
            cell.rect(tech.gds("topmetal1_pin")?, *bus);
            cell.label(tech.gds("topmetal1_text")?, net, bus.x0 + bus.height() / 2, centre_y);
            let pin_use = if net == GROUND { PinUse::Ground } else { PinUse::Signal };
            cell.pins.push(PinShape { net: net.clone(), lef_layer: topmetal1.clone(), rect: *bus, pin_use });
        }

        // Ground on the sheet too, below the array
        let sheet = geometry.sheet;
        let strip = Rect::new(sheet.x0, sheet.y0, sheet.x1, geometry.array.y0);
        cell.rect(tech.gds("metal5_pin")?, strip);
        cell.label(tech.gds("metal5_text")?, GROUND, (strip.x0 + strip.x1) / 2, (strip.y0 + strip.y1) / 2);
        cell.pins.push(PinShape { net: GROUND.to_string(), lef_layer: metal5, rect: sheet, pin_use: PinUse::Ground });

        // Plates and straps are covered, the buses are pins
        cell.obstructions.push(Obstruction { lef_layer: topmetal1, rect: geometry.array });
        let straps = cell
            .shapes_on(tech.gds("topmetal2")?)
            .copied()
            .reduce(|a, b| a.union(&b))
            .ok_or_else(|| Error::new("the array has no straps"))?;
        cell.obstructions.push(Obstruction { lef_layer: topmetal2, rect: straps });

        cell.ports = self.nets.clone();
        Ok(())
    }
}
