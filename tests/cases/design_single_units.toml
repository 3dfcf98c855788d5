# ==============================================================================
# design_single_units.toml    design file of five single units
# ==============================================================================

[design]
name       = "lo_pll"
technology = "../../tech/sg13g2_lv.toml"

[cap_array]
cell        = "cap_array"
device      = "cap_cmim"
unit_width  = "24 um"
unit_height = "12 um"
dummy_rings = 1
members     = [
    { name = "c1", units = 1 },
    { name = "c2", units = 1 },
    { name = "c3", units = 1 },
    { name = "c4", units = 1 },
    { name = "c5", units = 1 },
]
