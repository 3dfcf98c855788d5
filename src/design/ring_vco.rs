// =============================================================================
// ring_vco.rs    the ring VCO table of a design file
// =============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use super::divider::{group, RawDevice, Sizes};
use super::resistor::{resistor_size, RawResistorSize};
use crate::error::{Error, Result};
use crate::layout::rppd::ResistorSize;
use crate::tech::Tech;
use crate::units::{parse_si, Dimension};

/// Delay cells in the ring, fewest and most
const STAGES: (u32, u32) = (2, 8);

// -----------------------------------------------------------------------------
// File format
// -----------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub(super) struct RawRingVco {
    cell: String,
    stages: u32,
    output_load: String,
    ring: BTreeMap<String, RawDevice>,
    replica: BTreeMap<String, RawDevice>,
    amplifier: BTreeMap<String, RawDevice>,
    bias: BTreeMap<String, RawDevice>,
    converter: BTreeMap<String, RawDevice>,
    buffer: BTreeMap<String, RawDevice>,
    control: BTreeMap<String, RawDevice>,
    resistors: BTreeMap<String, RawResistorSize>,
}

// -----------------------------------------------------------------------------
// Validated contents
// -----------------------------------------------------------------------------

pub type Resistors = BTreeMap<String, ResistorSize>;

#[derive(Clone, Debug)]
pub struct RingVcoSpec {
    pub cell: String,
    /// Delay cells, one of them with its outputs crossed
    pub stages: u32,
    /// Load on each of out_p and out_n, in F
    pub output_load: f64,
    /// Each delay cell
    pub ring: Sizes,
    /// The replica cell and its swing reference
    pub replica: Sizes,
    /// The amplifier that sets the loads' gate from the replica
    pub amplifier: Sizes,
    /// The beta multiplier and its start-up
    pub bias: Sizes,
    /// vctrl to the tails' gate
    pub converter: Sizes,
    /// Each of the buffers to clk_p, clk_n, out_p and out_n
    pub buffer: Sizes,
    /// The enable inverter and the devices that park the bias nets
    pub control: Sizes,
    pub resistors: Resistors,
}

fn resistors(path: &Path, tech: &Tech, raw: BTreeMap<String, RawResistorSize>, roles: &[&str]) -> Result<Resistors> {
    let mut sizes = Resistors::new();
    for (role, size) in raw {
        let key = format!("ring_vco.resistors.{role}");
        if !roles.contains(&role.as_str()) {
            return Err(Error::at_key(path, key, format!("unknown resistor; ring_vco.resistors has {}", roles.join(", "))));
        }
        sizes.insert(role, resistor_size(path, tech, &key, &size)?);
    }
    if let Some(missing) = roles.iter().find(|role| !sizes.contains_key(**role)) {
        return Err(Error::at_key(path, format!("ring_vco.resistors.{missing}"), "missing resistor"));
    }
    Ok(sizes)
}

pub(super) fn validate(path: &Path, tech: &Tech, raw: RawRingVco) -> Result<RingVcoSpec> {
    use crate::blocks::ring_vco::{
        AMPLIFIER_ROLES, BIAS_ROLES, BUFFER_ROLES, CONTROL_ROLES, CONVERTER_ROLES, REPLICA_ROLES, RESISTOR_ROLES, RING_ROLES,
    };

    if !super::valid_name(&raw.cell) {
        return Err(Error::at_key(path, "ring_vco.cell", "names are lower case letters, digits and _"));
    }
    if !(STAGES.0..=STAGES.1).contains(&raw.stages) {
        return Err(Error::at_key(
            path,
            "ring_vco.stages",
            format!("{} cells; the ring takes {} to {}", raw.stages, STAGES.0, STAGES.1),
        ));
    }
    let output_load =
        parse_si(&raw.output_load, Dimension::Capacitance).map_err(|reason| Error::at_key(path, "ring_vco.output_load", reason))?;
    if output_load <= 0.0 {
        return Err(Error::at_key(path, "ring_vco.output_load", "the outputs' load must be above zero"));
    }
    Ok(RingVcoSpec {
        cell: raw.cell,
        stages: raw.stages,
        output_load,
        ring: group(path, tech, "ring_vco.ring", raw.ring, RING_ROLES)?,
        replica: group(path, tech, "ring_vco.replica", raw.replica, REPLICA_ROLES)?,
        amplifier: group(path, tech, "ring_vco.amplifier", raw.amplifier, AMPLIFIER_ROLES)?,
        bias: group(path, tech, "ring_vco.bias", raw.bias, BIAS_ROLES)?,
        converter: group(path, tech, "ring_vco.converter", raw.converter, CONVERTER_ROLES)?,
        buffer: group(path, tech, "ring_vco.buffer", raw.buffer, BUFFER_ROLES)?,
        control: group(path, tech, "ring_vco.control", raw.control, CONTROL_ROLES)?,
        resistors: resistors(path, tech, raw.resistors, RESISTOR_ROLES)?,
    })
}
