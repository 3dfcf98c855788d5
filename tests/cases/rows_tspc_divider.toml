# ==============================================================================
# rows_tspc_divider.toml    row cell, TSPC divide-by-2 with enable
# ==============================================================================
# A true-single-phase-clock flip-flop whose inverted output feeds its input.
# With en low, XMP5 holds qb high and XMN6 opens the third stage, so q rests
# low; the first rising clock after en rises makes q high.

technology = "../../tech/sg13g2_lv.toml"
cell       = "rows_tspc_divider"
ports      = ["clk", "en", "q", "vdd", "vss"]

[[nmos]]
w       = "0.5 um"
l       = "0.13 um"
left    = "a"
devices = [
    { name = "XMN1", gate = "qb",  right = "vss" },
    { name = "XMN3", gate = "clk", right = "n2" },
    { name = "XMN2", gate = "a",   right = "b" },
]

[[nmos]]
w       = "0.5 um"
l       = "0.13 um"
left    = "qb"
devices = [
    { name = "XMN4", gate = "clk", right = "n3" },
    { name = "XMN6", gate = "en",  right = "n4" },
    { name = "XMN5", gate = "b",   right = "vss" },
    { name = "XMN7", gate = "qb",  right = "q" },
]

[[pmos]]
w       = "1 um"
l       = "0.13 um"
left    = "vdd"
devices = [
    { name = "XMP1", gate = "qb",  right = "n1" },
    { name = "XMP2", gate = "clk", right = "a" },
]

[[pmos]]
w       = "1 um"
l       = "0.13 um"
left    = "vdd"
devices = [{ name = "XMP3", gate = "clk", right = "b" }]

[[pmos]]
w       = "1 um"
l       = "0.13 um"
left    = "vdd"
devices = [
    { name = "XMP5", gate = "en",  right = "qb" },
    { name = "XMP4", gate = "b",   right = "vdd" },
    { name = "XMP6", gate = "qb",  right = "q" },
]
