# ==============================================================================
# array_unit_width_least.toml    standalone array with the narrowest unit that carries its straps
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "unit_width_least"
device      = "cap_cmim"
unit_width  = "11.4 um"
unit_height = "12 um"
dummy_rings = 1
members     = [{ name = "c1", units = 46 }, { name = "c2", units = 3 }]
