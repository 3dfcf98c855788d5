# ==============================================================================
# array_odd_7_13.toml    two odd members of large units
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "odd_7_13"
device      = "cap_cmim"
unit_width  = "30 um"
unit_height = "30 um"
dummy_rings = 2
members     = [{ name = "a", units = 7 }, { name = "b", units = 13 }]
