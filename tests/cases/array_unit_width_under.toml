# ==============================================================================
# array_unit_width_under.toml    standalone array one grid step too narrow for its straps
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "unit_width_under"
device      = "cap_cmim"
unit_width  = "11.395 um"
unit_height = "12 um"
dummy_rings = 1
members     = [{ name = "c1", units = 46 }, { name = "c2", units = 3 }]
