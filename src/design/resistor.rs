// =============================================================================
// design/resistor.rs    rppd resistor sizes as design files give them
// =============================================================================

use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::layout::rppd::ResistorSize;
use crate::tech::Tech;
use crate::units::parse_nm;

/// A size table such as { w = "0.5 um", l = "3 um", bars = 4 }.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub(crate) struct RawResistorSize {
    w: String,
    l: String,
    bars: u32,
}

/// The size at a key of a file, checked against the layout rules.
pub(crate) fn resistor_size(path: &Path, tech: &Tech, key: &str, raw: &RawResistorSize) -> Result<ResistorSize> {
    let field = |name: &str| format!("{key}.{name}");
    let w = parse_nm(&raw.w, tech.grid()).map_err(|reason| Error::at_key(path, field("w"), reason))?;
    let l = parse_nm(&raw.l, tech.grid()).map_err(|reason| Error::at_key(path, field("l"), reason))?;
    let size = ResistorSize { w, l, bars: raw.bars };
    size.check(tech).map_err(|error| {
        let name = error.key.clone().unwrap_or_else(|| "w".to_string());
        Error::at_key(path, field(&name), error.reason)
    })?;
    Ok(size)
}
