# ==============================================================================
# rows_finger_narrow.toml    row cell, a finger one grid step too narrow
# ==============================================================================

technology = "../../tech/sg13g2_lv.toml"
cell       = "rows_finger_narrow"
ports      = ["a", "y", "vdd", "vss"]

[[nmos]]
w       = "0.295 um"
l       = "0.13 um"
left    = "vss"
devices = [{ name = "XMN", gate = "a", right = "y" }]

[[pmos]]
w       = "0.6 um"
l       = "0.13 um"
left    = "vdd"
devices = [{ name = "XMP", gate = "a", right = "y" }]
