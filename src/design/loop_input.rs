// =============================================================================
// loop_input.rs    loop, sizing bounds and corner factors of a design
// =============================================================================

use std::path::{Path, PathBuf};

use serde::Deserialize;

use super::{read, toml_reason};
use crate::error::{Error, Result};
use crate::units::{parse_nm, parse_si, Dimension};

// -----------------------------------------------------------------------------
// File formats
// -----------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub(super) struct RawLoop {
    reference: String,
    modulus: u32,
}

impl RawLoop {
    pub(super) fn modulus(&self) -> u32 {
        self.modulus
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub(super) struct RawSizing {
    factors: String,
    guard_deg: f64,
    bandwidth_fraction: f64,
    parasitic_multiple: f64,
    spur_limit_dbc: f64,
    lock_limit: String,
    jitter_target: String,
    mismatch_limit_pct: f64,
    amplifier_offset_pct: f64,
    unit_current: String,
    output_units: [u32; 2],
    output_step: u32,
    unit_sizes: Vec<[String; 2]>,
    c1_units_max: u32,
    c2_units_max: u32,
    r1_step: String,
    r1_width: String,
    r1_bar_length: String,
    preset_voltage: String,
    bias_start: String,
    reset_delay: String,
    pump_mismatch_pct: f64,
    leakage: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub(super) struct RawCorner {
    name: String,
    temperature: f64,
    kvco: String,
    vctrl: String,
    icp_factor: f64,
    rppd_factor: f64,
    cmim_factor: f64,
    parasitic: String,
    vco_noise_dbc_hz: f64,
    cp_noise: String,
    nmos_gm_over_id: f64,
    pmos_gm_over_id: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct FactorTable {
    corner: Vec<RawCorner>,
}

// -----------------------------------------------------------------------------
// Validated contents
// -----------------------------------------------------------------------------

/// Factors of one corner: measured, or targets until characterisation.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerFactors {
    pub name: String,
    /// Celsius
    pub temperature: f64,
    /// Hz/V at the VCO frequency
    pub kvco: f64,
    /// Control voltage at the VCO frequency
    pub vctrl: f64,
    pub icp_factor: f64,
    pub rppd_factor: f64,
    pub cmim_factor: f64,
    /// Control node's parasitic capacitance, F
    pub parasitic: f64,
    pub vco_noise_dbc_hz: f64,
    /// A / sqrt(Hz)
    pub cp_noise: f64,
    pub nmos_gm_over_id: f64,
    pub pmos_gm_over_id: f64,
}

/// Everything the sizing reads from a design file, in SI units.
#[derive(Clone, Debug, PartialEq)]
pub struct LoopInput {
    pub reference: f64,
    pub modulus: u32,
    pub guard_deg: f64,
    pub bandwidth_fraction: f64,
    pub parasitic_multiple: f64,
    pub spur_limit_dbc: f64,
    pub lock_limit: f64,
    pub jitter_target: f64,
    pub mismatch_limit_pct: f64,
    pub amplifier_offset_pct: f64,
    pub unit_current: f64,
    pub output_units: (u32, u32),
    pub output_step: u32,
    /// Cap units as width and height in nm
    pub unit_sizes: Vec<(i64, i64)>,
    pub c1_units_max: u32,
    pub c2_units_max: u32,
    pub r1_step: f64,
    pub r1_width_nm: i64,
    pub r1_bar_length_nm: i64,
    pub preset_voltage: f64,
    pub bias_start: f64,
    pub reset_delay: f64,
    pub pump_mismatch_pct: f64,
    pub leakage: f64,
    /// "targets in FILE" or the characterisation table's path
    pub factors_source: String,
    pub corners: Vec<CornerFactors>,
}

pub const SPECIFICATION_CORNERS: [&str; 5] = ["tt", "ss_hot", "ff_cold", "sf", "fs"];

fn quantity(path: &Path, key: &str, text: &str, dimension: Dimension) -> Result<f64> {
    parse_si(text, dimension).map_err(|reason| Error::at_key(path, key, reason))
}

fn positive(path: &Path, key: &str, value: f64) -> Result<f64> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(Error::at_key(path, key, format!("{value} must be a positive number")))
    }
}

fn not_negative(path: &Path, key: &str, value: f64) -> Result<f64> {
    if value.is_finite() && value >= 0.0 {
        Ok(value)
    } else {
        Err(Error::at_key(path, key, format!("{value} must not be negative")))
    }
}

fn corners(path: &Path, table: &str, raw: Vec<RawCorner>) -> Result<Vec<CornerFactors>> {
    let mut found = Vec::new();
    for (index, corner) in raw.into_iter().enumerate() {
        let key = |field: &str| format!("{table}[{index}].{field}");
        if !SPECIFICATION_CORNERS.contains(&corner.name.as_str()) {
            return Err(Error::at_key(path, key("name"), format!("'{}' is no corner of the specification", corner.name)));
        }
        if found.iter().any(|other: &CornerFactors| other.name == corner.name) {
            return Err(Error::at_key(path, key("name"), format!("corner '{}' is listed twice", corner.name)));
        }
        for (field, value) in [
            ("icp_factor", corner.icp_factor),
            ("rppd_factor", corner.rppd_factor),
            ("cmim_factor", corner.cmim_factor),
            ("nmos_gm_over_id", corner.nmos_gm_over_id),
            ("pmos_gm_over_id", corner.pmos_gm_over_id),
        ] {
            positive(path, &key(field), value)?;
        }
        if !(-273.15..=400.0).contains(&corner.temperature) {
            return Err(Error::at_key(path, key("temperature"), "out of range"));
        }
        let kvco = positive(path, &key("kvco"), quantity(path, &key("kvco"), &corner.kvco, Dimension::VcoGain)?)?;
        let vctrl = positive(path, &key("vctrl"), quantity(path, &key("vctrl"), &corner.vctrl, Dimension::Voltage)?)?;
        let parasitic = not_negative(path, &key("parasitic"), quantity(path, &key("parasitic"), &corner.parasitic, Dimension::Capacitance)?)?;
        let cp_noise = not_negative(path, &key("cp_noise"), quantity(path, &key("cp_noise"), &corner.cp_noise, Dimension::NoiseCurrent)?)?;
        if !corner.vco_noise_dbc_hz.is_finite() {
            return Err(Error::at_key(path, key("vco_noise_dbc_hz"), "must be a finite number"));
        }
        found.push(CornerFactors {
            name: corner.name,
            temperature: corner.temperature,
            kvco,
            vctrl,
            icp_factor: corner.icp_factor,
            rppd_factor: corner.rppd_factor,
            cmim_factor: corner.cmim_factor,
            parasitic,
            vco_noise_dbc_hz: corner.vco_noise_dbc_hz,
            cp_noise,
            nmos_gm_over_id: corner.nmos_gm_over_id,
            pmos_gm_over_id: corner.pmos_gm_over_id,
        });
    }
    for name in SPECIFICATION_CORNERS {
        if !found.iter().any(|corner| corner.name == name) {
            return Err(Error::at_key(path, table, format!("corner '{name}' has no factors")));
        }
    }
    found.sort_by_key(|corner| SPECIFICATION_CORNERS.iter().position(|name| *name == corner.name));
    Ok(found)
}

/// Checks the loop and sizing tables. The corner factors come from the table
/// that [sizing] factors names, or from the design's own [[corner]] targets.
pub(super) fn validate(
    path: &Path,
    grid_nm: i64,
    raw_loop: Option<RawLoop>,
    raw: Option<RawSizing>,
    targets: Option<Vec<RawCorner>>,
) -> Result<LoopInput> {
    let raw_loop = raw_loop.ok_or_else(|| Error::at_key(path, "loop", "missing table"))?;
    let raw = raw.ok_or_else(|| Error::at_key(path, "sizing", "missing table"))?;
    let reference = positive(path, "loop.reference", quantity(path, "loop.reference", &raw_loop.reference, Dimension::Frequency)?)?;
    if raw_loop.modulus < 2 {
        return Err(Error::at_key(path, "loop.modulus", "the modulus must be at least 2"));
    }

    let key = |field: &str| format!("sizing.{field}");
    let length = |field: &str, text: &str| parse_nm(text, grid_nm).map_err(|reason| Error::at_key(path, key(field), reason));
    let time = |field: &str, text: &str| quantity(path, &key(field), text, Dimension::Time);
    for (field, value) in [
        ("guard_deg", raw.guard_deg),
        ("bandwidth_fraction", raw.bandwidth_fraction),
        ("parasitic_multiple", raw.parasitic_multiple),
        ("mismatch_limit_pct", raw.mismatch_limit_pct),
    ] {
        positive(path, &key(field), value)?;
    }
    if !(raw.amplifier_offset_pct >= 0.0 && raw.amplifier_offset_pct < raw.mismatch_limit_pct) {
        return Err(Error::at_key(path, key("amplifier_offset_pct"), "must lie between 0 and the mismatch limit"));
    }
    if !(raw.pump_mismatch_pct >= 0.0 && raw.pump_mismatch_pct.is_finite()) {
        return Err(Error::at_key(path, key("pump_mismatch_pct"), "must not be negative"));
    }
    let [low, high] = raw.output_units;
    if low == 0 || high < low {
        return Err(Error::at_key(path, key("output_units"), "give the least and the most output units, at least 1"));
    }
    if raw.output_step == 0 {
        return Err(Error::at_key(path, key("output_step"), "must be at least 1"));
    }
    if raw.unit_sizes.is_empty() {
        return Err(Error::at_key(path, key("unit_sizes"), "no unit size is listed"));
    }
    let mut unit_sizes = Vec::new();
    for [width, height] in &raw.unit_sizes {
        unit_sizes.push((length("unit_sizes", width)?, length("unit_sizes", height)?));
    }
    for (field, value) in [("c1_units_max", raw.c1_units_max), ("c2_units_max", raw.c2_units_max)] {
        if value == 0 {
            return Err(Error::at_key(path, key(field), "must be at least 1"));
        }
    }

    let (factors_source, corners) = if raw.factors == "targets" {
        let targets = targets.ok_or_else(|| Error::at_key(path, "corner", "the targets are missing"))?;
        (format!("targets in {}", path.display()), corners(path, "corner", targets)?)
    } else {
        let table_path: PathBuf = path.parent().unwrap_or(Path::new(".")).join(&raw.factors);
        let text = read(&table_path, "characterisation table")
            .map_err(|error| Error::at_key(path, key("factors"), error.to_string()))?;
        let table: FactorTable =
            toml::from_str(&text).map_err(|error| Error::in_file(&table_path, toml_reason(&error, &text)))?;
        (table_path.display().to_string(), corners(&table_path, "corner", table.corner)?)
    };

    Ok(LoopInput {
        reference,
        modulus: raw_loop.modulus,
        guard_deg: raw.guard_deg,
        bandwidth_fraction: raw.bandwidth_fraction,
        parasitic_multiple: raw.parasitic_multiple,
        spur_limit_dbc: raw.spur_limit_dbc,
        lock_limit: positive(path, &key("lock_limit"), time("lock_limit", &raw.lock_limit)?)?,
        jitter_target: positive(path, &key("jitter_target"), time("jitter_target", &raw.jitter_target)?)?,
        mismatch_limit_pct: raw.mismatch_limit_pct,
        amplifier_offset_pct: raw.amplifier_offset_pct,
        unit_current: positive(path, &key("unit_current"), quantity(path, &key("unit_current"), &raw.unit_current, Dimension::Current)?)?,
        output_units: (low, high),
        output_step: raw.output_step,
        unit_sizes,
        c1_units_max: raw.c1_units_max,
        c2_units_max: raw.c2_units_max,
        r1_step: positive(path, &key("r1_step"), quantity(path, &key("r1_step"), &raw.r1_step, Dimension::Resistance)?)?,
        r1_width_nm: length("r1_width", &raw.r1_width)?,
        r1_bar_length_nm: length("r1_bar_length", &raw.r1_bar_length)?,
        preset_voltage: positive(path, &key("preset_voltage"), quantity(path, &key("preset_voltage"), &raw.preset_voltage, Dimension::Voltage)?)?,
        bias_start: not_negative(path, &key("bias_start"), time("bias_start", &raw.bias_start)?)?,
        reset_delay: not_negative(path, &key("reset_delay"), time("reset_delay", &raw.reset_delay)?)?,
        pump_mismatch_pct: raw.pump_mismatch_pct,
        leakage: not_negative(path, &key("leakage"), quantity(path, &key("leakage"), &raw.leakage, Dimension::Current)?)?,
        factors_source,
        corners,
    })
}
