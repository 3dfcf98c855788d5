# ==============================================================================
# array_five_single_units.toml    five single units, which no grid can centre
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "five_single_units"
device      = "cap_cmim"
unit_width  = "24 um"
unit_height = "8 um"
dummy_rings = 1
members     = [{ name = "a", units = 1 }, { name = "b", units = 1 }, { name = "c", units = 1 }, { name = "d", units = 1 }, { name = "e", units = 1 }]
