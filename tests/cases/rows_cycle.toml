# ==============================================================================
# rows_cycle.toml    row cell whose rows must be shifted to order a and b
# ==============================================================================

technology = "../../tech/sg13g2_lv.toml"
cell       = "rows_cycle"
ports      = ["a", "b", "y", "vdd", "vss"]

[[nmos]]
w       = "0.6 um"
l       = "0.13 um"
left    = "vss"
devices = [
    { name = "XMN1", gate = "a", right = "y" },
    { name = "XMN2", gate = "b", right = "vss" },
]

[[pmos]]
w       = "0.6 um"
l       = "0.13 um"
left    = "vdd"
devices = [
    { name = "XMP1", gate = "b", right = "y" },
    { name = "XMP2", gate = "a", right = "vdd" },
]
