# ==============================================================================
# array_odd_23_39_34.toml    three members, two of them odd
# ==============================================================================
# The counts were refused by the first pattern in a random draw of array
# specifications. The unit size and ring count are chosen for this case.

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "odd_23_39_34"
device      = "cap_cmim"
unit_width  = "18 um"
unit_height = "6 um"
dummy_rings = 2
members     = [{ name = "a", units = 23 }, { name = "b", units = 39 }, { name = "c", units = 34 }]
