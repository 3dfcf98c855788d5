// =============================================================================
// design.rs    design and array files, validated against the technology
// =============================================================================

use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::array::Member;
use crate::error::{Error, Result};
use crate::tech::Tech;
use crate::units::parse_nm;

// -----------------------------------------------------------------------------
// File formats
// -----------------------------------------------------------------------------

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    design: DesignHeader,
    cap_array: RawArray,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignHeader {
    name: String,
    technology: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ArrayFile {
    array: RawStandaloneArray,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawStandaloneArray {
    technology: String,
    cell: String,
    device: String,
    unit_width: String,
    unit_height: String,
    dummy_rings: u32,
    members: Vec<RawMember>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawArray {
    cell: String,
    device: String,
    unit_width: String,
    unit_height: String,
    dummy_rings: u32,
    members: Vec<RawMember>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawMember {
    name: String,
    units: u32,
}

// -----------------------------------------------------------------------------
// Validated contents
// -----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct ArraySpec {
    pub cell: String,
    pub device: String,
    pub unit_width_nm: i64,
    pub unit_height_nm: i64,
    pub dummy_rings: usize,
    pub members: Vec<Member>,
}

#[derive(Clone, Debug)]
pub struct Design {
    pub path: PathBuf,
    pub name: String,
    pub tech: Tech,
    pub cap_array: ArraySpec,
}

#[derive(Clone, Debug)]
pub struct StandaloneArray {
    pub path: PathBuf,
    pub tech: Tech,
    pub spec: ArraySpec,
}

/// One line for a TOML error: its line number and message, which names the key.
pub fn toml_reason(error: &toml::de::Error, text: &str) -> String {
    let message = error.message().trim().replace('\n', " ");
    match error.span() {
        Some(span) => {
            let line = text[..span.start.min(text.len())].matches('\n').count() + 1;
            format!("line {line}: {message}")
        }
        None => message,
    }
}

fn read(path: &Path, what: &str) -> Result<String> {
    std::fs::read_to_string(path)
        .map_err(|error| Error::in_file(path, format!("cannot read {what}: {error}")))
}

fn technology_path(file: &Path, named: &str) -> PathBuf {
    file.parent().unwrap_or(Path::new(".")).join(named)
}

fn valid_name(name: &str) -> bool {
    let mut chars = name.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_lowercase())
        && chars.all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_')
}

// -----------------------------------------------------------------------------
// Loading
// -----------------------------------------------------------------------------

impl Design {
    pub fn load(path: &Path) -> Result<Design> {
        let text = read(path, "design file")?;
        let file: DesignFile =
            toml::from_str(&text).map_err(|error| Error::in_file(path, toml_reason(&error, &text)))?;

        if !valid_name(&file.design.name) {
            return Err(Error::at_key(path, "design.name", "names are lower case letters, digits and _"));
        }
        let tech = Tech::load(&technology_path(path, &file.design.technology))
            .map_err(|error| Error::at_key(path, "design.technology", error.to_string()))?;
        let cap_array = validate_array(path, "cap_array", &tech, file.cap_array)?;

        Ok(Design { path: path.to_path_buf(), name: file.design.name, tech, cap_array })
    }
}

impl StandaloneArray {
    pub fn load(path: &Path) -> Result<StandaloneArray> {
        let text = read(path, "array file")?;
        let file: ArrayFile =
            toml::from_str(&text).map_err(|error| Error::in_file(path, toml_reason(&error, &text)))?;
        let raw = file.array;

        let tech = Tech::load(&technology_path(path, &raw.technology))
            .map_err(|error| Error::at_key(path, "array.technology", error.to_string()))?;
        let array = RawArray {
            cell: raw.cell,
            device: raw.device,
            unit_width: raw.unit_width,
            unit_height: raw.unit_height,
            dummy_rings: raw.dummy_rings,
            members: raw.members,
        };
        let spec = validate_array(path, "array", &tech, array)?;

        Ok(StandaloneArray { path: path.to_path_buf(), tech, spec })
    }
}

fn validate_array(path: &Path, table: &str, tech: &Tech, raw: RawArray) -> Result<ArraySpec> {
    let key = |name: &str| format!("{table}.{name}");

    if !valid_name(&raw.cell) {
        return Err(Error::at_key(path, key("cell"), "names are lower case letters, digits and _"));
    }
    if raw.device != tech.mim.model {
        return Err(Error::at_key(
            path,
            key("device"),
            format!("unknown device '{}'; this technology arrays only {}", raw.device, tech.mim.model),
        ));
    }

    let width = parse_nm(&raw.unit_width, tech.grid())
        .map_err(|reason| Error::at_key(path, key("unit_width"), reason))?;
    let height = parse_nm(&raw.unit_height, tech.grid())
        .map_err(|reason| Error::at_key(path, key("unit_height"), reason))?;
    let least = tech.rule("mim_width")?;
    for (name, value) in [("unit_width", width), ("unit_height", height)] {
        if value < least {
            return Err(Error::at_key(
                path,
                key(name),
                format!("{value} nm is under the least MIM width of {least} nm"),
            ));
        }
    }
    let area_um2 = (width as f64) * (height as f64) * 1e-6;
    if area_um2 < tech.mim.min_area_um2 || area_um2 > tech.mim.max_area_um2 {
        return Err(Error::at_key(
            path,
            key("unit_width"),
            format!(
                "a unit of {area_um2:.2} um2 lies outside the MIM area range {} to {} um2",
                tech.mim.min_area_um2, tech.mim.max_area_um2
            ),
        ));
    }

    if raw.dummy_rings == 0 {
        return Err(Error::at_key(path, key("dummy_rings"), "at least one ring of dummies is needed"));
    }
    if raw.members.is_empty() {
        return Err(Error::at_key(path, key("members"), "no members are listed"));
    }
    let mut members = Vec::new();
    for (index, member) in raw.members.into_iter().enumerate() {
        if !valid_name(&member.name) || member.name == "vss" {
            return Err(Error::at_key(
                path,
                format!("{table}.members[{index}].name"),
                format!("'{}' is not a usable port name", member.name),
            ));
        }
        members.push(Member { name: member.name, units: member.units });
    }

    Ok(ArraySpec {
        cell: raw.cell,
        device: raw.device,
        unit_width_nm: width,
        unit_height_nm: height,
        dummy_rings: raw.dummy_rings as usize,
        members,
    })
}
