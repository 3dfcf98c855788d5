# ==============================================================================
# rows_resistor.toml    row cell, two NMOS under a four-bar rppd load
# ==============================================================================

technology = "../../tech/sg13g2_lv.toml"
cell       = "rows_resistor"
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
size = { w = "0.5 um", l = "3 um", bars = 4 }
