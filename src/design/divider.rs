// =============================================================================
// divider.rs    the divider table of a design file
// =============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::layout::mos::MosSize;
use crate::tech::Tech;
use crate::units::parse_nm;

// -----------------------------------------------------------------------------
// File format
// -----------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub(super) struct RawDivider {
    cell: String,
    first: BTreeMap<String, RawDevice>,
    later: BTreeMap<String, RawDevice>,
    control: BTreeMap<String, RawDevice>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub(super) struct RawDevice {
    w: String,
    l: String,
    ng: Option<u32>,
}

// -----------------------------------------------------------------------------
// Validated contents
// -----------------------------------------------------------------------------

pub use crate::blocks::strips::Sizes;

#[derive(Clone, Debug)]
pub struct DividerSpec {
    pub cell: String,
    pub modulus: u32,
    /// The first stage at the VCO frequency, with its bias and converter
    pub first: Sizes,
    /// Each later stage
    pub later: Sizes,
    /// The enable inverter
    pub control: Sizes,
}

impl DividerSpec {
    /// Divide-by-2 stages in the chain.
    pub fn stages(&self) -> u32 {
        self.modulus.trailing_zeros()
    }
}

/// The modulus of a chain of divide-by-2 stages: a power of two, at least 2.
pub fn chain_modulus(path: &Path, modulus: Option<u32>) -> Result<u32> {
    let key = "loop.modulus";
    let modulus = modulus.ok_or_else(|| Error::at_key(path, key, "missing value; the divider takes its modulus from [loop]"))?;
    if modulus < 2 {
        return Err(Error::at_key(path, key, format!("a modulus of {modulus} divides nothing; the divider needs at least 2")));
    }
    if !modulus.is_power_of_two() {
        return Err(Error::at_key(
            path,
            key,
            format!("{modulus} is not a power of two; the divider is a chain of divide-by-2 stages"),
        ));
    }
    Ok(modulus)
}

pub(super) fn group(path: &Path, tech: &Tech, table: &str, raw: BTreeMap<String, RawDevice>, roles: &[&str]) -> Result<Sizes> {
    let mut sizes = Sizes::new();
    for (role, device) in raw {
        let key = |field: &str| format!("{table}.{role}.{field}");
        if !roles.contains(&role.as_str()) {
            return Err(Error::at_key(path, format!("{table}.{role}"), format!("unknown device; {table} has {}", roles.join(", "))));
        }
        let w = parse_nm(&device.w, tech.grid()).map_err(|reason| Error::at_key(path, key("w"), reason))?;
        let l = parse_nm(&device.l, tech.grid()).map_err(|reason| Error::at_key(path, key("l"), reason))?;
        let size = MosSize { w, l, ng: device.ng.unwrap_or(1) };
        size.check(tech).map_err(|error| {
            let field = error.key.clone().unwrap_or_else(|| "w".to_string());
            Error::at_key(path, key(&field), error.reason)
        })?;
        sizes.insert(role, size);
    }
    if let Some(missing) = roles.iter().find(|role| !sizes.contains_key(**role)) {
        return Err(Error::at_key(path, format!("{table}.{missing}"), "missing device"));
    }
    Ok(sizes)
}

pub(super) fn validate(path: &Path, tech: &Tech, raw: RawDivider, modulus: Option<u32>) -> Result<DividerSpec> {
    use crate::blocks::divider::{CONTROL_ROLES, FIRST_ROLES, LATER_ROLES};

    if !super::valid_name(&raw.cell) {
        return Err(Error::at_key(path, "divider.cell", "names are lower case letters, digits and _"));
    }
    let modulus = chain_modulus(path, modulus)?;
    Ok(DividerSpec {
        cell: raw.cell,
        modulus,
        first: group(path, tech, "divider.first", raw.first, FIRST_ROLES)?,
        later: group(path, tech, "divider.later", raw.later, LATER_ROLES)?,
        control: group(path, tech, "divider.control", raw.control, CONTROL_ROLES)?,
    })
}
