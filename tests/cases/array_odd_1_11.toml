# ==============================================================================
# array_odd_1_11.toml    a single unit beside an odd member
# ==============================================================================
# The counts were refused by the first pattern in a random draw of array
# specifications. The unit size and ring count are chosen for this case.

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "odd_1_11"
device      = "cap_cmim"
unit_width  = "12 um"
unit_height = "3 um"
dummy_rings = 1
members     = [{ name = "a", units = 1 }, { name = "b", units = 11 }]
