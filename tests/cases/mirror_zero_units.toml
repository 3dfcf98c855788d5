# ==============================================================================
# mirror_zero_units.toml    NMOS mirror with a member of no units
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "zero_units"
device      = "sg13_lv_nmos"
w           = "2 um"
l           = "1 um"
ng          = 2
dummy_rings = 1
members     = [{ name = "a", units = 0 }, { name = "b", units = 2 }]
