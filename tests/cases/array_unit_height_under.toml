# ==============================================================================
# array_unit_height_under.toml    standalone array one grid step too short to land a TopVia2
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "unit_height_under"
device      = "cap_cmim"
unit_width  = "12 um"
unit_height = "2.935 um"
dummy_rings = 1
members     = [{ name = "c1", units = 46 }, { name = "c2", units = 3 }]
