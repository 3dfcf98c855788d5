# ==============================================================================
# mirror_reserved_name.toml    NMOS mirror with a member named like a port
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "reserved"
device      = "sg13_lv_nmos"
w           = "2 um"
l           = "1 um"
ng          = 2
dummy_rings = 1
members     = [{ name = "gate", units = 2 }, { name = "b", units = 2 }]
