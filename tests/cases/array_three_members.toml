# ==============================================================================
# array_three_members.toml    standalone array of three members
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "three_caps"
device      = "cap_cmim"
unit_width  = "16 um"
unit_height = "14 um"
dummy_rings = 2
members     = [{ name = "a", units = 20 }, { name = "b", units = 6 }, { name = "c", units = 1 }]
