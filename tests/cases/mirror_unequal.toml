# ==============================================================================
# mirror_unequal.toml    NMOS mirror, unequal members
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "unequal"
device      = "sg13_lv_nmos"
w           = "2 um"
l           = "1 um"
ng          = 2
dummy_rings = 1
members     = [{ name = "a", units = 2 }, { name = "b", units = 6 }]
