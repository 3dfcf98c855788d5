# ==============================================================================
# mirror_length_short.toml    NMOS mirror, gate one grid step too short
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "length_short"
device      = "sg13_lv_nmos"
w           = "0.6 um"
l           = "0.125 um"
ng          = 2
dummy_rings = 1
members     = [{ name = "a", units = 2 }, { name = "b", units = 2 }]
