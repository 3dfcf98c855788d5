# ==============================================================================
# design_narrow_unit.toml    design file whose unit cannot carry the straps
# ==============================================================================

[design]
name       = "lo_pll"
technology = "../../tech/sg13g2_lv.toml"

[cap_array]
cell        = "cap_array"
device      = "cap_cmim"
unit_width  = "8 um"
unit_height = "12 um"
dummy_rings = 1
members     = [{ name = "c1", units = 46 }, { name = "c2", units = 3 }]
