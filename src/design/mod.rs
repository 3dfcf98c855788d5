// =============================================================================
// design/mod.rs    design and array files, validated against the technology
// =============================================================================

pub mod divider;
pub mod loop_file;
pub mod loop_input;
pub mod pfd;
pub mod resistor;
pub mod ring_vco;
pub mod row_file;
pub mod sized;

use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::array::Member;
use crate::layout::mos::{MosSize, Polarity};
use crate::error::{Error, Result};
use crate::tech::Tech;
use crate::units::parse_nm;
use divider::{DividerSpec, RawDivider};
use loop_input::{LoopInput, RawCorner, RawLoop, RawSizing};
use pfd::{PfdSpec, RawPfd};
use ring_vco::{RawRingVco, RingVcoSpec};
use sized::SizedArrays;

// -----------------------------------------------------------------------------
// File formats
// -----------------------------------------------------------------------------

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    design: DesignHeader,
    #[serde(rename = "loop")]
    loop_table: Option<RawLoop>,
    sizing: Option<RawSizing>,
    corner: Option<Vec<RawCorner>>,
    cap_array: RawArray,
    nmos_mirror: Option<RawArray>,
    pmos_mirror: Option<RawArray>,
    divider: Option<RawDivider>,
    pfd: Option<RawPfd>,
    ring_vco: Option<RawRingVco>,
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
    array: RawArray,
}

// One table for every array: a cap_cmim unit takes unit_width and
// unit_height, a MOS unit w, l and ng; technology only stands alone. In a
// design, the cap array's unit and members and a mirror member's units may be
// left to the sized file.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawArray {
    technology: Option<String>,
    cell: String,
    device: String,
    unit_width: Option<String>,
    unit_height: Option<String>,
    w: Option<String>,
    l: Option<String>,
    ng: Option<u32>,
    dummy_rings: u32,
    members: Option<Vec<RawMember>>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawMember {
    name: String,
    units: Option<u32>,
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

/// A common-centroid array of unit MOS devices, such as a current mirror.
#[derive(Clone, Debug)]
pub struct MirrorSpec {
    pub cell: String,
    pub device: String,
    pub polarity: Polarity,
    pub size: MosSize,
    pub dummy_rings: usize,
    pub members: Vec<Member>,
}

#[derive(Clone, Debug)]
pub enum ArrayKind {
    Caps(ArraySpec),
    Mirror(MirrorSpec),
}

#[derive(Clone, Debug)]
pub struct Design {
    pub path: PathBuf,
    pub name: String,
    pub tech: Tech,
    pub cap_array: ArraySpec,
    pub nmos_mirror: Option<MirrorSpec>,
    pub pmos_mirror: Option<MirrorSpec>,
    pub divider: Option<DividerSpec>,
    pub pfd: Option<PfdSpec>,
    pub ring_vco: Option<RingVcoSpec>,
}

#[derive(Clone, Debug)]
pub struct StandaloneArray {
    pub path: PathBuf,
    pub tech: Tech,
    pub spec: ArrayKind,
}

/// Port names that an array keeps for its own nets.
pub const RESERVED_NETS: [&str; 3] = ["vss", "vdd", "gate"];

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

/// Cell and net names: lower case letters, digits and _.
pub fn valid_name(name: &str) -> bool {
    let mut chars = name.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_lowercase())
        && chars.all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_')
}

// -----------------------------------------------------------------------------
// Loading
// -----------------------------------------------------------------------------

/// A design file as written: its arrays may still wait for the sized file.
#[derive(Clone, Debug)]
pub struct DesignSource {
    pub path: PathBuf,
    pub name: String,
    pub tech: Tech,
    cap_array: RawArray,
    nmos_mirror: Option<RawArray>,
    pmos_mirror: Option<RawArray>,
    divider: Option<RawDivider>,
    pfd: Option<RawPfd>,
    ring_vco: Option<RawRingVco>,
    loop_table: Option<RawLoop>,
    sizing: Option<RawSizing>,
    corner: Option<Vec<RawCorner>>,
}

impl DesignSource {
    pub fn load(path: &Path) -> Result<DesignSource> {
        let text = read(path, "design file")?;
        let file: DesignFile =
            toml::from_str(&text).map_err(|error| Error::in_file(path, toml_reason(&error, &text)))?;

        if !valid_name(&file.design.name) {
            return Err(Error::at_key(path, "design.name", "names are lower case letters, digits and _"));
        }
        let tech = Tech::load(&technology_path(path, &file.design.technology))
            .map_err(|error| Error::at_key(path, "design.technology", error.to_string()))?;
        Ok(DesignSource {
            path: path.to_path_buf(),
            name: file.design.name,
            tech,
            cap_array: file.cap_array,
            nmos_mirror: file.nmos_mirror,
            pmos_mirror: file.pmos_mirror,
            divider: file.divider,
            pfd: file.pfd,
            ring_vco: file.ring_vco,
            loop_table: file.loop_table,
            sizing: file.sizing,
            corner: file.corner,
        })
    }

    /// True when an array takes a unit or count from the sized file.
    pub fn needs_sizing(&self) -> bool {
        let open_members = |raw: &RawArray| raw.members.as_ref().is_none_or(|members| members.iter().any(|m| m.units.is_none()));
        open_members(&self.cap_array)
            || self.cap_array.unit_width.is_none()
            || [&self.nmos_mirror, &self.pmos_mirror].into_iter().flatten().any(open_members)
    }

    /// The loop, sizing bounds and corner factors; only the sizing needs them.
    pub fn loop_input(&self) -> Result<LoopInput> {
        loop_input::validate(&self.path, self.tech.grid(), self.loop_table.clone(), self.sizing.clone(), self.corner.clone())
    }

    /// The design's arrays with the sized unit and counts filled in.
    pub fn with_sizing(&self, sized: Option<&SizedArrays>) -> Result<Design> {
        let path = &self.path;
        let mut cap = self.cap_array.clone();
        let mut mirrors = [self.nmos_mirror.clone(), self.pmos_mirror.clone()];
        if let Some(sized) = sized {
            if cap.members.is_none() {
                cap.members = Some(vec![
                    RawMember { name: "c1".to_string(), units: Some(sized.c1_units) },
                    RawMember { name: "c2".to_string(), units: Some(sized.c2_units) },
                ]);
            }
            if cap.unit_width.is_none() && cap.unit_height.is_none() {
                cap.unit_width = Some(format!("{} nm", sized.unit_width_nm));
                cap.unit_height = Some(format!("{} nm", sized.unit_height_nm));
            }
            for raw in mirrors.iter_mut().flatten() {
                for member in raw.members.iter_mut().flatten() {
                    member.units.get_or_insert(sized.output_units);
                }
            }
        }

        let cap_array = match validate(path, "cap_array", &self.tech, cap, false)? {
            ArrayKind::Caps(spec) => spec,
            ArrayKind::Mirror(_) => return Err(Error::at_key(path, "cap_array.device", "the loop filter's array holds capacitors")),
        };
        let [nmos, pmos] = mirrors;
        let nmos_mirror = mirror_table(path, "nmos_mirror", &self.tech, nmos, Polarity::N)?;
        let pmos_mirror = mirror_table(path, "pmos_mirror", &self.tech, pmos, Polarity::P)?;
        let modulus = self.loop_table.as_ref().map(RawLoop::modulus);
        let divider = match self.divider.clone() {
            Some(raw) => Some(divider::validate(path, &self.tech, raw, modulus)?),
            None => None,
        };
        let pfd = match self.pfd.clone() {
            Some(raw) => Some(pfd::validate(path, &self.tech, raw)?),
            None => None,
        };
        let ring_vco = match self.ring_vco.clone() {
            Some(raw) => Some(ring_vco::validate(path, &self.tech, raw)?),
            None => None,
        };
        Ok(Design {
            path: path.clone(),
            name: self.name.clone(),
            tech: self.tech.clone(),
            cap_array,
            nmos_mirror,
            pmos_mirror,
            divider,
            pfd,
            ring_vco,
        })
    }
}

impl Design {
    /// The design as the cells are built from it, with the sized file beside
    /// it wherever an array waits for a count.
    pub fn load(path: &Path) -> Result<Design> {
        let source = DesignSource::load(path)?;
        let sized = match source.needs_sizing() {
            true => Some(sized::load(&sized::sized_path(path), source.tech.grid())?),
            false => None,
        };
        source.with_sizing(sized.as_ref())
    }
}

impl StandaloneArray {
    pub fn load(path: &Path) -> Result<StandaloneArray> {
        let text = read(path, "array file")?;
        let file: ArrayFile =
            toml::from_str(&text).map_err(|error| Error::in_file(path, toml_reason(&error, &text)))?;
        let raw = file.array;

        let named = raw.technology.clone().ok_or_else(|| Error::at_key(path, "array.technology", "missing value"))?;
        let tech = Tech::load(&technology_path(path, &named))
            .map_err(|error| Error::at_key(path, "array.technology", error.to_string()))?;
        let spec = validate(path, "array", &tech, raw, true)?;

        Ok(StandaloneArray { path: path.to_path_buf(), tech, spec })
    }
}

/// A mirror table of the design, which must name the device of its polarity.
fn mirror_table(path: &Path, table: &str, tech: &Tech, raw: Option<RawArray>, polarity: Polarity) -> Result<Option<MirrorSpec>> {
    let Some(raw) = raw else { return Ok(None) };
    match validate(path, table, tech, raw, false)? {
        ArrayKind::Mirror(spec) if spec.polarity == polarity => Ok(Some(spec)),
        _ => {
            let kind = if polarity == Polarity::N { "NMOS" } else { "PMOS" };
            Err(Error::at_key(path, format!("{table}.device"), format!("this array must be of the {kind} device")))
        }
    }
}

/// Checks an array table; which unit it draws follows from its device.
fn validate(path: &Path, table: &str, tech: &Tech, raw: RawArray, standalone: bool) -> Result<ArrayKind> {
    let key = |name: &str| format!("{table}.{name}");

    if !standalone && raw.technology.is_some() {
        return Err(Error::at_key(path, key("technology"), "the technology is named once, in [design]"));
    }
    if !valid_name(&raw.cell) {
        return Err(Error::at_key(path, key("cell"), "names are lower case letters, digits and _"));
    }
    let mos = tech.mos.as_ref();
    let polarity = match mos {
        Some(models) if raw.device == models.nmos => Some(Polarity::N),
        Some(models) if raw.device == models.pmos => Some(Polarity::P),
        _ => None,
    };
    let known = match mos {
        Some(models) => format!("{}, {} or {}", tech.mim.model, models.nmos, models.pmos),
        None => tech.mim.model.clone(),
    };
    if raw.device != tech.mim.model && polarity.is_none() {
        return Err(Error::at_key(
            path,
            key("device"),
            format!("unknown device '{}'; this technology arrays only {known}", raw.device),
        ));
    }

    // Fields of the other kind of unit
    let stray: &[(&str, bool)] = if polarity.is_some() {
        &[("unit_width", raw.unit_width.is_some()), ("unit_height", raw.unit_height.is_some())]
    } else {
        &[("w", raw.w.is_some()), ("l", raw.l.is_some()), ("ng", raw.ng.is_some())]
    };
    if let Some((field, _)) = stray.iter().find(|(_, present)| *present) {
        return Err(Error::at_key(path, key(field), format!("a unit of {} takes no {field}", raw.device)));
    }

    let members = validate_members(path, table, raw.dummy_rings, raw.members)?;
    let dummy_rings = raw.dummy_rings as usize;
    let required = |value: Option<String>, field: &str| {
        value.ok_or_else(|| Error::at_key(path, key(field), "missing value"))
    };
    let length = |value: String, field: &str| {
        parse_nm(&value, tech.grid()).map_err(|reason| Error::at_key(path, key(field), reason))
    };

    if let Some(polarity) = polarity {
        let w = length(required(raw.w, "w")?, "w")?;
        let l = length(required(raw.l, "l")?, "l")?;
        let ng = raw.ng.ok_or_else(|| Error::at_key(path, key("ng"), "missing value"))?;
        let size = MosSize { w, l, ng };
        size.check(tech).map_err(|error| {
            let field = error.key.clone().unwrap_or_else(|| "w".to_string());
            Error::at_key(path, key(&field), error.reason)
        })?;
        return Ok(ArrayKind::Mirror(MirrorSpec {
            cell: raw.cell,
            device: raw.device,
            polarity,
            size,
            dummy_rings,
            members,
        }));
    }

    let width = length(required(raw.unit_width, "unit_width")?, "unit_width")?;
    let height = length(required(raw.unit_height, "unit_height")?, "unit_height")?;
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

    Ok(ArrayKind::Caps(ArraySpec {
        cell: raw.cell,
        device: raw.device,
        unit_width_nm: width,
        unit_height_nm: height,
        dummy_rings,
        members,
    }))
}

fn validate_members(path: &Path, table: &str, dummy_rings: u32, raw: Option<Vec<RawMember>>) -> Result<Vec<Member>> {
    if dummy_rings == 0 {
        return Err(Error::at_key(path, format!("{table}.dummy_rings"), "at least one ring of dummies is needed"));
    }
    let raw = raw.ok_or_else(|| Error::at_key(path, format!("{table}.members"), "missing value"))?;
    if raw.is_empty() {
        return Err(Error::at_key(path, format!("{table}.members"), "no members are listed"));
    }
    let mut members = Vec::new();
    for (index, member) in raw.into_iter().enumerate() {
        if !valid_name(&member.name) || RESERVED_NETS.contains(&member.name.as_str()) {
            return Err(Error::at_key(
                path,
                format!("{table}.members[{index}].name"),
                format!("'{}' is not a usable port name", member.name),
            ));
        }
        let units = member
            .units
            .ok_or_else(|| Error::at_key(path, format!("{table}.members[{index}].units"), "missing value"))?;
        members.push(Member { name: member.name, units });
    }
    Ok(members)
}
