# ==============================================================================
# tech_missing_value.toml    technology file without a rule value
# ==============================================================================

[process]
kit            = "ihp-sg13g2"
rules_document = "SG13G2 Layout Rules, Rev. 0.4"
grid_nm        = 5
grid_section   = "3.1"

[layers]
mim = { gds = [36, 0], section = "2" }

[rules]
mim_width = { rule = "MIM.a", section = "6.11" }

[mim]
model               = "cap_cmim"
area_af_per_um2     = 1500.0
perimeter_af_per_um = 40.0
min_area_um2        = 1.30
max_area_um2        = 5625.0
source              = "kit ngspice model"
