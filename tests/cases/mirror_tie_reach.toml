# ==============================================================================
# mirror_tie_reach.toml    NMOS mirror one finger step beyond its tie ring's reach
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "tie_reach"
device      = "sg13_lv_nmos"
w           = "125.4 um"
l           = "1 um"
ng          = 10
dummy_rings = 1
members     = [{ name = "a", units = 1 }]
