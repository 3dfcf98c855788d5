# ==============================================================================
# array_unit_height_least.toml    standalone array with the shortest unit that lands a TopVia2
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "unit_height_least"
device      = "cap_cmim"
unit_width  = "12 um"
unit_height = "2.94 um"
dummy_rings = 1
members     = [{ name = "c1", units = 46 }, { name = "c2", units = 3 }]
