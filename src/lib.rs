// =============================================================================
// lib.rs    pllgen, the LO PLL generator
// =============================================================================

pub mod array;
pub mod blocks;
pub mod circuit;
pub mod commands;
pub mod design;
pub mod error;
pub mod layout;
pub mod output;
pub mod tech;
pub mod units;
