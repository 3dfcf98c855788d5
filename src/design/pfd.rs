// =============================================================================
// pfd.rs    the phase detector table of a design file
// =============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use super::divider::{group, RawDevice, Sizes};
use crate::error::{Error, Result};
use crate::tech::Tech;
use crate::units::{parse_si, Dimension};

/// Inverters in the reset delay, fewest and most
const DELAY_INVERTERS: (u32, u32) = (1, 15);

// -----------------------------------------------------------------------------
// File format
// -----------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub(super) struct RawPfd {
    cell: String,
    delay_inverters: u32,
    switch_load: String,
    gate: BTreeMap<String, RawDevice>,
    flop: BTreeMap<String, RawDevice>,
    output: BTreeMap<String, RawDevice>,
    reset: BTreeMap<String, RawDevice>,
}

// -----------------------------------------------------------------------------
// Validated contents
// -----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct PfdSpec {
    pub cell: String,
    /// Inverters between the AND of UP and DN and the reset gate; odd
    pub delay_inverters: u32,
    /// Gate capacitance of the charge pump's switches on each output, in F
    pub switch_load: f64,
    /// The enable gates on ref and div
    pub gate: Sizes,
    /// The gates of each flip-flop
    pub flop: Sizes,
    /// The drivers of up, upb, dn and dnb
    pub output: Sizes,
    /// The AND, the delay, the reset gate and the enable inverter
    pub reset: Sizes,
}

pub(super) fn validate(path: &Path, tech: &Tech, raw: RawPfd) -> Result<PfdSpec> {
    use crate::blocks::pfd::{FLOP_ROLES, GATE_ROLES, OUTPUT_ROLES, RESET_ROLES};

    if !super::valid_name(&raw.cell) {
        return Err(Error::at_key(path, "pfd.cell", "names are lower case letters, digits and _"));
    }
    let count = raw.delay_inverters;
    if count % 2 == 0 || !(DELAY_INVERTERS.0..=DELAY_INVERTERS.1).contains(&count) {
        return Err(Error::at_key(
            path,
            "pfd.delay_inverters",
            format!(
                "{count} inverters; the delay needs an odd count from {} to {} to keep the reset's sense",
                DELAY_INVERTERS.0, DELAY_INVERTERS.1
            ),
        ));
    }
    let switch_load = parse_si(&raw.switch_load, Dimension::Capacitance).map_err(|reason| Error::at_key(path, "pfd.switch_load", reason))?;
    if switch_load <= 0.0 {
        return Err(Error::at_key(path, "pfd.switch_load", "the switches' load must be above zero"));
    }
    Ok(PfdSpec {
        cell: raw.cell,
        delay_inverters: count,
        switch_load,
        gate: group(path, tech, "pfd.gate", raw.gate, GATE_ROLES)?,
        flop: group(path, tech, "pfd.flop", raw.flop, FLOP_ROLES)?,
        output: group(path, tech, "pfd.output", raw.output, OUTPUT_ROLES)?,
        reset: group(path, tech, "pfd.reset", raw.reset, RESET_ROLES)?,
    })
}
