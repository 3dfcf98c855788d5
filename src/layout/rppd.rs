// =============================================================================
// layout/rppd.rs    rppd poly resistor sizes
// =============================================================================

use crate::error::{Error, Result};
use crate::tech::Tech;

/// Width and length of each bar in nm, and the bars in series.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct ResistorSize {
    pub w: i64,
    pub l: i64,
    pub bars: u32,
}

fn size_error(field: &str, reason: String) -> Error {
    Error { file: None, key: Some(field.to_string()), reason }
}

impl ResistorSize {
    /// Refuses a size that the layout rules or the row forbid, naming the rule.
    pub fn check(&self, tech: &Tech) -> Result<()> {
        let grid = tech.grid();
        let section = &tech.process.grid_section;
        if self.bars == 0 {
            return Err(size_error("bars", "bars = 0: a resistor needs at least one bar".into()));
        }
        if self.bars % 2 == 1 {
            return Err(size_error(
                "bars",
                format!("bars = {} is odd: an even count brings both ends out at the channel side", self.bars),
            ));
        }
        for (field, value) in [("w", self.w), ("l", self.l)] {
            if value % grid != 0 {
                return Err(size_error(field, format!("{field} = {value} nm is off the {grid} nm grid (section {section})")));
            }
        }
        let least_width = tech.rule("rppd_width")?;
        if self.w < least_width {
            return Err(size_error(
                "w",
                format!("w = {} nm is under the least rppd width of {least_width} nm ({})", self.w, tech.rule_name("rppd_width")?),
            ));
        }
        let least_length = tech.rule("rppd_salblock_length")?;
        if self.l < least_length {
            return Err(size_error(
                "l",
                format!(
                    "l = {} nm is under the least SalBlock length of {least_length} nm ({})",
                    self.l,
                    tech.rule_name("rppd_salblock_length")?
                ),
            ));
        }
        Ok(())
    }

    /// Typical resistance in ohms: the sheet over each body, and both heads of
    /// every bar.
    pub fn estimate(&self, tech: &Tech) -> Result<f64> {
        let rppd = tech
            .rppd
            .as_ref()
            .ok_or_else(|| Error::at_key(&tech.path, "rppd", "the technology names no poly resistor"))?;
        let w = self.w as f64 / 1000.0;
        let l = self.l as f64 / 1000.0;
        Ok(f64::from(self.bars) * (rppd.sheet_ohm * l / w + 2.0 * rppd.head_ohm_um / w))
    }
}
