// =============================================================================
// blocks/strips.rs    devices gathered into row strips for row cells
// =============================================================================

use std::collections::BTreeMap;

use crate::error::{Error, Result};
use crate::layout::mos::{MosSize, Polarity};
use crate::layout::rows::{Resistor, RowCell, Strip, StripDevice};
use crate::layout::rppd::ResistorSize;

/// Sizes of one group of devices, by role.
pub type Sizes = BTreeMap<String, MosSize>;

/// One device as drain, gate and source.
pub struct Part<'a> {
    pub role: &'a str,
    pub drain: String,
    pub gate: String,
    pub source: String,
}

pub fn part<'a>(role: &'a str, drain: &str, gate: &str, source: &str) -> Part<'a> {
    Part { role, drain: drain.to_string(), gate: gate.to_string(), source: source.to_string() }
}

/// Devices of one role in one strip, each drawn as its fingers. A device
/// continues the strip from whichever of its terminals the strip ends on.
pub fn strip(prefix: &str, sizes: &Sizes, parts: &[Part]) -> Result<Strip> {
    let first = parts.first().ok_or_else(|| Error::new("a strip needs a device"))?;
    let size: MosSize = *sizes.get(first.role).ok_or_else(|| Error::new(format!("no size for {}", first.role)))?;

    // Start where the first device's last finger ends on a net that the
    // second device shares; an even finger count ends where it starts
    let shared = |net: &String| parts.get(1).is_some_and(|next| *net == next.source || *net == next.drain);
    let ends_on_drain = size.ng % 2 == 1;
    let start = match (shared(&first.source), shared(&first.drain), ends_on_drain) {
        (true, false, true) | (false, true, false) => &first.drain,
        _ => &first.source,
    };
    let mut right = start.clone();
    let mut devices = Vec::new();
    for (index, part) in parts.iter().enumerate() {
        let (mut near, mut far) = (part.source.clone(), part.drain.clone());
        if right != near {
            std::mem::swap(&mut near, &mut far);
        }
        if right != near {
            return Err(Error::new(format!("{prefix}{}: device {index} does not continue its strip", part.role)));
        }
        for finger in 0..size.ng {
            let next = if finger % 2 == 0 { far.clone() } else { near.clone() };
            devices.push(StripDevice {
                name: format!("X{}{}_{index}_{finger}", prefix.to_uppercase(), part.role.to_uppercase()),
                gate: part.gate.clone(),
                right: next.clone(),
            });
            right = next;
        }
    }
    Ok(Strip { w: size.finger_width(), l: size.l, left: start.clone(), devices, group: 0 })
}

/// Row contents in order of placement, left to right. Each group of strips
/// lies right of the group before it in both rows.
pub struct Rows {
    pub nmos: Vec<Strip>,
    pub pmos: Vec<Strip>,
    pub resistors: Vec<Resistor>,
    group: usize,
    polarity: fn(&str) -> Polarity,
}

impl Rows {
    /// Empty rows, with the polarity of each role
    pub fn new(polarity: fn(&str) -> Polarity) -> Rows {
        Rows { nmos: Vec::new(), pmos: Vec::new(), resistors: Vec::new(), group: 0, polarity }
    }

    pub fn next_group(&mut self) {
        self.group += 1;
    }

    pub fn add(&mut self, prefix: &str, sizes: &Sizes, parts: &[Part]) -> Result<()> {
        let mut strip = strip(prefix, sizes, parts)?;
        strip.group = self.group;
        match (self.polarity)(parts[0].role) {
            Polarity::N => self.nmos.push(strip),
            Polarity::P => self.pmos.push(strip),
        }
        Ok(())
    }

    /// An rppd resistor from a to b in the NMOS row, as instance X{NAME}.
    pub fn resistor(&mut self, name: &str, a: &str, b: &str, size: ResistorSize) {
        self.resistors.push(Resistor {
            name: format!("X{}", name.to_uppercase()),
            a: a.to_string(),
            b: b.to_string(),
            w: size.w,
            l: size.l,
            bars: size.bars,
            group: self.group,
        });
    }

    /// The row cell of these rows, its ports in netlist order
    pub fn into_cell(self, name: &str, ports: &[&str], supply: &str, ground: &str, pairs: &[(&str, &str)]) -> RowCell {
        RowCell {
            name: name.to_string(),
            nmos: self.nmos,
            pmos: self.pmos,
            resistors: self.resistors,
            ports: ports.iter().map(|port| port.to_string()).collect(),
            supply: supply.to_string(),
            ground: ground.to_string(),
            pairs: pairs.iter().map(|(first, second)| (first.to_string(), second.to_string())).collect(),
        }
    }
}
