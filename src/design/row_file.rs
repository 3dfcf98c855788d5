// =============================================================================
// design/row_file.rs    standalone row cell files
// =============================================================================

use std::path::{Path, PathBuf};

use serde::Deserialize;

use super::resistor::{resistor_size, RawResistorSize};
use super::{read, technology_path, toml_reason};
use crate::error::{Error, Result};
use crate::layout::rows::{Resistor, RowCell, Strip, StripDevice};
use crate::tech::Tech;
use crate::units::parse_nm;

// -----------------------------------------------------------------------------
// File format
// -----------------------------------------------------------------------------

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RowFile {
    technology: String,
    cell: String,
    ports: Vec<String>,
    #[serde(default = "default_supply")]
    supply: String,
    #[serde(default = "default_ground")]
    ground: String,
    #[serde(default)]
    nmos: Vec<RawStrip>,
    #[serde(default)]
    pmos: Vec<RawStrip>,
    #[serde(default)]
    resistors: Vec<RawResistor>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawStrip {
    w: String,
    l: String,
    left: String,
    devices: Vec<RawDevice>,
    #[serde(default)]
    group: usize,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawDevice {
    name: String,
    gate: String,
    right: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawResistor {
    name: String,
    a: String,
    b: String,
    size: RawResistorSize,
    #[serde(default)]
    group: usize,
}

fn default_supply() -> String {
    "vdd".to_string()
}

fn default_ground() -> String {
    "vss".to_string()
}

// -----------------------------------------------------------------------------
// Loading
// -----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct RowSpec {
    pub path: PathBuf,
    pub tech: Tech,
    pub cell: RowCell,
}

impl RowSpec {
    /// Reads a row cell and checks that it can be drawn.
    pub fn load(path: &Path) -> Result<RowSpec> {
        let text = read(path, "row cell file")?;
        let file: RowFile = toml::from_str(&text).map_err(|error| Error::in_file(path, toml_reason(&error, &text)))?;
        let tech = Tech::load(&technology_path(path, &file.technology))
            .map_err(|error| Error::at_key(path, "technology", error.to_string()))?;

        let strips = |table: &str, raw: Vec<RawStrip>| -> Result<Vec<Strip>> {
            raw.into_iter()
                .enumerate()
                .map(|(index, strip)| {
                    let length = |text: &str, field: &str| {
                        parse_nm(text, tech.grid()).map_err(|reason| Error::at_key(path, format!("{table}[{index}].{field}"), reason))
                    };
                    Ok(Strip {
                        w: length(&strip.w, "w")?,
                        l: length(&strip.l, "l")?,
                        left: strip.left,
                        devices: strip
                            .devices
                            .into_iter()
                            .map(|device| StripDevice { name: device.name, gate: device.gate, right: device.right })
                            .collect(),
                        group: strip.group,
                    })
                })
                .collect()
        };
        let mut resistors = Vec::new();
        for (index, raw) in file.resistors.into_iter().enumerate() {
            let size = resistor_size(path, &tech, &format!("resistors[{index}].size"), &raw.size)?;
            resistors.push(Resistor { name: raw.name, a: raw.a, b: raw.b, w: size.w, l: size.l, bars: size.bars, group: raw.group });
        }
        let cell = RowCell {
            name: file.cell,
            nmos: strips("nmos", file.nmos)?,
            pmos: strips("pmos", file.pmos)?,
            resistors,
            ports: file.ports,
            supply: file.supply,
            ground: file.ground,
            pairs: Vec::new(),
        };
        cell.check(&tech).map_err(|error| match error.file {
            Some(_) => error,
            None => Error::at_key(path, error.key.unwrap_or_else(|| "cell".to_string()), error.reason),
        })?;
        Ok(RowSpec { path: path.to_path_buf(), tech, cell })
    }
}
