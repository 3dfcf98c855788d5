// =============================================================================
// cap_array/mod.rs    common-centroid cap_cmim array with dummies
// =============================================================================

mod circuit;
mod layout;

use crate::array::{common_centroid, Pattern, Slot};
use crate::design::ArraySpec;
use crate::error::{Error, Result};
use crate::tech::Tech;

pub const GROUND: &str = "vss";

/// One unit capacitor: where it sits and which top-plate net it joins.
#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub name: String,
    pub row: usize,
    pub col: usize,
    pub net: String,
    pub strap: usize,
}

#[derive(Clone, Debug)]
pub struct CapArray {
    pub spec: ArraySpec,
    pub pattern: Pattern,
    pub units: Vec<Unit>,
    pub nets: Vec<String>,
}

impl CapArray {
    /// Places the units; the netlist and the layout both read this one list.
    pub fn plan(spec: &ArraySpec, tech: &Tech, source: &std::path::Path, table: &str) -> Result<CapArray> {
        let pattern = common_centroid(&spec.members, spec.dummy_rings)
            .map_err(|error| Error::at_key(source, format!("{table}.members"), error.to_string()))?;

        // Straps in the order of the member list, the dummies' ground last
        let mut nets: Vec<String> = spec.members.iter().map(|member| member.name.clone()).collect();
        nets.push(GROUND.to_string());

        let mut units = Vec::new();
        let mut counters = vec![0usize; nets.len()];
        for row in 0..pattern.rows {
            for col in 0..pattern.cols {
                let strap = match pattern.slot(row, col) {
                    Slot::Member(index) => index,
                    Slot::Dummy => nets.len() - 1,
                };
                let prefix = if strap + 1 == nets.len() { "XD".to_string() } else { format!("XC{}_", nets[strap].to_uppercase()) };
                units.push(Unit {
                    name: format!("{prefix}{}", counters[strap]),
                    row,
                    col,
                    net: nets[strap].clone(),
                    strap,
                });
                counters[strap] += 1;
            }
        }

        let array = CapArray { spec: spec.clone(), pattern, units, nets };
        array.geometry(tech).map_err(|error| match error.file {
            Some(_) => error,
            None => {
                let field = error.key.unwrap_or_else(|| "unit_width".to_string());
                Error::at_key(source, format!("{table}.{field}"), error.reason)
            }
        })?;
        Ok(array)
    }

    /// Capacitance of one unit from the technology's area and perimeter densities.
    pub fn unit_capacitance(&self, tech: &Tech) -> f64 {
        let width_um = self.spec.unit_width_nm as f64 * 1e-3;
        let height_um = self.spec.unit_height_nm as f64 * 1e-3;
        let area = width_um * height_um * tech.mim.area_af_per_um2;
        let perimeter = 2.0 * (width_um + height_um) * tech.mim.perimeter_af_per_um;
        (area + perimeter) * 1e-18
    }

    pub fn member_capacitance(&self, tech: &Tech, member: usize) -> f64 {
        self.pattern.count(member) as f64 * self.unit_capacitance(tech)
    }
}

pub use layout::Geometry;
