# ==============================================================================
# array_unknown_device.toml    array of a device the technology lacks
# ==============================================================================

[array]
technology  = "../../tech/sg13g2_lv.toml"
cell        = "probe"
device      = "nokit_cap"
unit_width  = "12 um"
unit_height = "12 um"
dummy_rings = 1
members     = [{ name = "a", units = 8 }, { name = "b", units = 2 }]
