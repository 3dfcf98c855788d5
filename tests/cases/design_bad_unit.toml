# ==============================================================================
# design_bad_unit.toml    design file with a unit that does not parse
# ==============================================================================

[design]
name       = "lo_pll"
technology = "../../tech/sg13g2_lv.toml"

[cap_array]
cell        = "cap_array"
device      = "cap_cmim"
unit_width  = "12 furlong"
unit_height = "12 um"
dummy_rings = 1
members     = [{ name = "c1", units = 46 }, { name = "c2", units = 3 }]
