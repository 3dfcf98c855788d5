# ==============================================================================
# design_unknown_key.toml    design file with a misspelt key
# ==============================================================================

[design]
name       = "lo_pll"
technology = "../../tech/sg13g2_lv.toml"

[cap_array]
cell        = "cap_array"
device      = "cap_cmim"
unit_width  = "12 um"
unit_height = "12 um"
dummy_rings = 1
unit_lenght = "12 um"
members     = [{ name = "c1", units = 46 }, { name = "c2", units = 3 }]
