# ==============================================================================
# design_mirror_polarity.toml    design file whose NMOS mirror names the PMOS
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
members     = [{ name = "c1", units = 46 }, { name = "c2", units = 3 }]

[nmos_mirror]
cell        = "nmos_mirror_array"
device      = "sg13_lv_pmos"
w           = "8 um"
l           = "2 um"
ng          = 2
dummy_rings = 1
members     = [{ name = "reference", units = 4 }, { name = "output", units = 4 }]
