# ==============================================================================
# array_odd_grid_unit.toml    standalone array of units an odd number of grid steps wide
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "odd_grid_unit"
device      = "cap_cmim"
unit_width  = "12.005 um"
unit_height = "12.005 um"
dummy_rings = 1
members     = [{ name = "c1", units = 46 }, { name = "c2", units = 3 }]
