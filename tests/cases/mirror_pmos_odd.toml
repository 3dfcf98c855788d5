# ==============================================================================
# mirror_pmos_odd.toml    PMOS mirror with odd members
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "pmos_odd"
device      = "sg13_lv_pmos"
w           = "3 um"
l           = "0.5 um"
ng          = 3
dummy_rings = 1
members     = [{ name = "a", units = 1 }, { name = "b", units = 3 }, { name = "c", units = 4 }]
