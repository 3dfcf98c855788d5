# ==============================================================================
# mirror_finger_least.toml    NMOS mirror, fingers of the least width
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "finger_least"
device      = "sg13_lv_nmos"
w           = "0.6 um"
l           = "0.13 um"
ng          = 2
dummy_rings = 1
members     = [{ name = "a", units = 2 }, { name = "b", units = 2 }]
