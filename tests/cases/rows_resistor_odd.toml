# ==============================================================================
# rows_resistor_odd.toml    row cell, refused: a resistor of three bars
# ==============================================================================

technology = "../../tech/sg13g2_lv.toml"
cell       = "rows_resistor_odd"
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
size = { w = "0.5 um", l = "3 um", bars = 3 }
