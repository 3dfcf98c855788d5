# ==============================================================================
# mirror_cap_fields.toml    NMOS mirror given a capacitor's unit size
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "cap_fields"
device      = "sg13_lv_nmos"
unit_width  = "2 um"
unit_height = "2 um"
dummy_rings = 1
members     = [{ name = "a", units = 2 }, { name = "b", units = 2 }]
