# ==============================================================================
# mirror_finger_narrow.toml    NMOS mirror, fingers one grid step too narrow
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "finger_narrow"
device      = "sg13_lv_nmos"
w           = "0.59 um"
l           = "0.13 um"
ng          = 2
dummy_rings = 1
members     = [{ name = "a", units = 2 }, { name = "b", units = 2 }]
