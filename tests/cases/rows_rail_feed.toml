# ==============================================================================
# rows_rail_feed.toml    row cell, gates tied to the opposite rails
# ==============================================================================
# A starved inverter: an NMOS gate on vdd and a PMOS gate on vss reach their
# rails through the channel. The PMOS gates are long enough to take two
# columns each side.

technology = "../../tech/sg13g2_lv.toml"
cell       = "rows_rail_feed"
ports      = ["a", "y", "vdd", "vss"]

[[nmos]]
w       = "0.6 um"
l       = "0.13 um"
left    = "vss"
devices = [
    { name = "XMN1", gate = "a",   right = "ns" },
    { name = "XMN2", gate = "vdd", right = "y" },
]

[[pmos]]
w       = "0.9 um"
l       = "0.6 um"
left    = "vdd"
devices = [
    { name = "XMP1", gate = "vss", right = "ps" },
    { name = "XMP2", gate = "a",   right = "y" },
]
