# ==============================================================================
# rows_nand2.toml    row cell, two-input NAND
# ==============================================================================
# The NMOS pair shares its middle diffusion, which takes no contact.

technology = "../../tech/sg13g2_lv.toml"
cell       = "rows_nand2"
ports      = ["a", "b", "y", "vdd", "vss"]

[[nmos]]
w       = "0.8 um"
l       = "0.13 um"
left    = "vss"
devices = [
    { name = "XMN1", gate = "a", right = "stack" },
    { name = "XMN2", gate = "b", right = "y" },
]

[[pmos]]
w       = "0.8 um"
l       = "0.13 um"
left    = "y"
devices = [
    { name = "XMP1", gate = "a", right = "vdd" },
    { name = "XMP2", gate = "b", right = "y" },
]
