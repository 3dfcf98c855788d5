// =============================================================================
// mirror_array/mod.rs    common-centroid current mirror of unit MOS devices
// =============================================================================

mod circuit;
mod layout;

use crate::array::{common_centroid, Pattern, Slot};
use crate::design::MirrorSpec;
use crate::error::{Error, Result};
use crate::layout::mos::Polarity;
use crate::tech::Tech;

pub const GATE: &str = "gate";
pub const GROUND: &str = "vss";
pub const SUPPLY: &str = "vdd";

/// One unit device: where it sits and which member's drain it feeds.
#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub name: String,
    pub row: usize,
    pub col: usize,
    /// Index into the members, or None for a dummy.
    pub member: Option<usize>,
}

#[derive(Clone, Debug)]
pub struct MirrorArray {
    pub spec: MirrorSpec,
    pub pattern: Pattern,
    pub units: Vec<Unit>,
}

impl MirrorArray {
    /// Places the units; the netlist and the layout both read this one list.
    pub fn plan(spec: &MirrorSpec, tech: &Tech, source: &std::path::Path, table: &str) -> Result<MirrorArray> {
        let pattern = common_centroid(&spec.members, spec.dummy_rings)
            .map_err(|error| Error::at_key(source, format!("{table}.members"), error.to_string()))?;

        let mut units = Vec::new();
        let mut counters = vec![0usize; spec.members.len() + 1];
        for row in 0..pattern.rows {
            for col in 0..pattern.cols {
                let (member, prefix, counter) = match pattern.slot(row, col) {
                    Slot::Member(index) => {
                        (Some(index), format!("X{}_", spec.members[index].name.to_uppercase()), index)
                    }
                    Slot::Dummy => (None, "XDUMMY_".to_string(), spec.members.len()),
                };
                units.push(Unit { name: format!("{prefix}{}", counters[counter]), row, col, member });
                counters[counter] += 1;
            }
        }

        let array = MirrorArray { spec: spec.clone(), pattern, units };
        array.geometry(tech).map_err(|error| match (&error.file, &error.key) {
            (Some(_), _) => error,
            (None, Some(field)) => Error::at_key(source, format!("{table}.{field}"), error.reason),
            (None, None) => Error::at_key(source, table, error.reason),
        })?;
        Ok(array)
    }

    /// The net of the sources, the bodies and every dummy terminal.
    pub fn rail(&self) -> &'static str {
        match self.spec.polarity {
            Polarity::N => GROUND,
            Polarity::P => SUPPLY,
        }
    }

    /// Ports in order: gate, each member's drain, the rail, and for a PMOS
    /// array the substrate.
    pub fn ports(&self) -> Vec<String> {
        let mut ports = vec![GATE.to_string()];
        ports.extend(self.spec.members.iter().map(|member| member.name.clone()));
        ports.push(self.rail().to_string());
        if self.spec.polarity == Polarity::P {
            ports.push(GROUND.to_string());
        }
        ports
    }
}

pub use layout::Geometry;
