# ==============================================================================
# rows_garbled.toml    row cell file that is not TOML
# ==============================================================================

technology = "../../tech/sg13g2_lv.toml"
cell       = "rows_garbled"
ports      = ["a", "y", "vdd", "vss"

[[nmos]]
w = "0.6 um" l = "0.13 um"
