# ==============================================================================
# rows_groups.toml    two inverters kept above each other by groups
# ==============================================================================
# The first NMOS strip is long, so without groups the second inverter's NMOS
# would sit far right of its PMOS.

technology = "../../tech/sg13g2_lv.toml"
cell       = "rows_groups"
ports      = ["a", "b", "y", "z", "vdd", "vss"]

[[nmos]]
w       = "0.6 um"
l       = "0.13 um"
left    = "vss"
devices = [
    { name = "XN1", gate = "a", right = "y" },
    { name = "XN2", gate = "a", right = "vss" },
    { name = "XN3", gate = "a", right = "y" },
    { name = "XN4", gate = "a", right = "vss" },
]

[[nmos]]
w       = "0.6 um"
l       = "0.13 um"
left    = "vss"
group   = 1
devices = [{ name = "XN5", gate = "b", right = "z" }]

[[pmos]]
w       = "0.6 um"
l       = "0.13 um"
left    = "vdd"
devices = [{ name = "XP1", gate = "a", right = "y" }]

[[pmos]]
w       = "0.6 um"
l       = "0.13 um"
left    = "vdd"
group   = 1
devices = [{ name = "XP2", gate = "b", right = "z" }]
