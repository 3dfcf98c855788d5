# ==============================================================================
# mirror_no_fingers.toml    PMOS mirror without fingers
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "no_fingers"
device      = "sg13_lv_pmos"
w           = "2 um"
l           = "1 um"
ng          = 0
dummy_rings = 1
members     = [{ name = "a", units = 2 }, { name = "b", units = 2 }]
