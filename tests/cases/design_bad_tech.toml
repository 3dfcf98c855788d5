# ==============================================================================
# design_bad_tech.toml    design file naming a broken technology file
# ==============================================================================

[design]
name       = "lo_pll"
technology = "tech_unknown_key.toml"

[cap_array]
cell        = "cap_array"
device      = "cap_cmim"
unit_width  = "12 um"
unit_height = "12 um"
dummy_rings = 1
members     = [{ name = "c1", units = 46 }, { name = "c2", units = 3 }]
