// =============================================================================
// blocks/mod.rs    the PLL's blocks
// =============================================================================

pub mod cap_array;
pub mod divider;
pub mod mirror_array;
pub mod pfd;
pub mod ring_vco;
pub mod strips;
