# ==============================================================================
# rows_unknown_port.toml    row cell with a port that no device uses
# ==============================================================================

technology = "../../tech/sg13g2_lv.toml"
cell       = "rows_unknown_port"
ports      = ["a", "y", "en", "vdd", "vss"]

[[nmos]]
w       = "0.6 um"
l       = "0.13 um"
left    = "vss"
devices = [{ name = "XMN", gate = "a", right = "y" }]

[[pmos]]
w       = "1.2 um"
l       = "0.13 um"
left    = "vdd"
devices = [{ name = "XMP", gate = "a", right = "y" }]
