# ==============================================================================
# array_single_units.toml    two single units, centred within half a pitch
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "single_units"
device      = "cap_cmim"
unit_width  = "16 um"
unit_height = "8 um"
dummy_rings = 1
members     = [{ name = "a", units = 1 }, { name = "b", units = 1 }, { name = "c", units = 6 }]
