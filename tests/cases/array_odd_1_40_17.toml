# ==============================================================================
# array_odd_1_40_17.toml    a single unit, an even and an odd member
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "odd_1_40_17"
device      = "cap_cmim"
unit_width  = "20 um"
unit_height = "10 um"
dummy_rings = 1
members     = [{ name = "a", units = 1 }, { name = "b", units = 40 }, { name = "c", units = 17 }]
