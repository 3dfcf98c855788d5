# ==============================================================================
# mirror_unequal_swapped.toml    NMOS mirror, unequal members listed the other way
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "unequal_swapped"
device      = "sg13_lv_nmos"
w           = "2 um"
l           = "1 um"
ng          = 2
dummy_rings = 1
members     = [{ name = "b", units = 6 }, { name = "a", units = 2 }]
