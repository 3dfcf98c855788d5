# ==============================================================================
# rows_resistor_bad_width.toml    row cell, refused: a width without a unit
# ==============================================================================

technology = "../../tech/sg13g2_lv.toml"
cell       = "rows_resistor_bad_width"
ports      = ["a", "b", "y", "vdd", "vss"]

[[nmos]]
w       = "1 um"
l       = "0.13 um"
left    = "vss"
devices = [{ name = "XMN1", gate = "a", right = "y" }, { name = "XMN2", gate = "b", right = "vss" }]

[[resistors]]
name = "XR1"
a    = "vdd"
b    = "y"
size = { w = "half a micron", l = "3 um", bars = 4 }
