# ==============================================================================
# rows_cycle_every_shift.toml    row cell whose channel no shift can order
# ==============================================================================
# The gates run a, b, c below and c, b, a above, so every alignment of the
# rows puts one net under another at one column and over it at another.

technology = "../../tech/sg13g2_lv.toml"
cell       = "rows_cycle_every_shift"
ports      = ["a", "b", "c", "y", "vdd", "vss"]

[[nmos]]
w       = "0.6 um"
l       = "0.13 um"
left    = "vss"
devices = [
    { name = "XMN1", gate = "a", right = "y" },
    { name = "XMN2", gate = "b", right = "vss" },
    { name = "XMN3", gate = "c", right = "y" },
    { name = "XMN4", gate = "a", right = "vss" },
    { name = "XMN5", gate = "b", right = "y" },
    { name = "XMN6", gate = "c", right = "vss" },
    { name = "XMN7", gate = "a", right = "y" },
    { name = "XMN8", gate = "b", right = "vss" },
    { name = "XMN9", gate = "c", right = "y" },
    { name = "XMN10", gate = "a", right = "vss" },
    { name = "XMN11", gate = "b", right = "y" },
    { name = "XMN12", gate = "c", right = "vss" },
]

[[pmos]]
w       = "0.6 um"
l       = "0.13 um"
left    = "vdd"
devices = [
    { name = "XMP1", gate = "c", right = "y" },
    { name = "XMP2", gate = "b", right = "vdd" },
    { name = "XMP3", gate = "a", right = "y" },
    { name = "XMP4", gate = "c", right = "vdd" },
    { name = "XMP5", gate = "b", right = "y" },
    { name = "XMP6", gate = "a", right = "vdd" },
    { name = "XMP7", gate = "c", right = "y" },
    { name = "XMP8", gate = "b", right = "vdd" },
    { name = "XMP9", gate = "a", right = "y" },
    { name = "XMP10", gate = "c", right = "vdd" },
    { name = "XMP11", gate = "b", right = "y" },
    { name = "XMP12", gate = "a", right = "vdd" },
]
