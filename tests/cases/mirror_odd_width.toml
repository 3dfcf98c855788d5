# ==============================================================================
# mirror_odd_width.toml    NMOS mirror whose unit is an odd number of grid steps wide
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "odd_width"
device      = "sg13_lv_nmos"
w           = "1.5 um"
l           = "0.135 um"
ng          = 1
dummy_rings = 1
members     = [{ name = "a", units = 2 }, { name = "b", units = 2 }]
