# ==============================================================================
# design_two_odd_counts.toml    design file with two odd unit counts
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
members     = [{ name = "c1", units = 45 }, { name = "c2", units = 3 }]
