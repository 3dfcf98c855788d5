# ==============================================================================
# pfd_delay_15.toml    phase detector with the longest reset delay
# ==============================================================================

[design]
name       = "lo_pll"
technology = "../../tech/sg13g2_lv.toml"

[cap_array]
cell        = "cap_array"
device      = "cap_cmim"
unit_width  = "12 um"
unit_height = "12 um"
dummy_rings = 1
members     = [{ name = "c1", units = 4 }, { name = "c2", units = 4 }]

[pfd]
cell            = "pfd"
delay_inverters = 15
switch_load     = "5 fF"

[pfd.gate]
nand_n     = { w = "0.6 um", l = "0.13 um" }
nand_p     = { w = "0.6 um", l = "0.13 um" }
inverter_n = { w = "0.5 um", l = "0.13 um" }
inverter_p = { w = "1 um",   l = "0.13 um" }

[pfd.flop]
nand_n     = { w = "0.6 um", l = "0.13 um" }
nand_p     = { w = "0.6 um", l = "0.13 um" }
latch_n    = { w = "0.6 um", l = "0.13 um" }
latch_p    = { w = "1.2 um", l = "0.13 um" }

[pfd.output]
inverter_n = { w = "0.5 um", l = "0.13 um" }
inverter_p = { w = "1 um",   l = "0.13 um" }
driver_n   = { w = "1 um",   l = "0.13 um" }
driver_p   = { w = "2 um",   l = "0.13 um" }

[pfd.reset]
nand_n     = { w = "0.6 um", l = "0.13 um" }
nand_p     = { w = "0.6 um", l = "0.13 um" }
delay_n    = { w = "0.3 um", l = "0.18 um" }
delay_p    = { w = "0.6 um", l = "0.18 um" }
nor_n      = { w = "1 um",   l = "0.13 um" }
nor_p      = { w = "2 um",   l = "0.13 um" }
enable_n   = { w = "0.3 um", l = "0.13 um" }
enable_p   = { w = "0.5 um", l = "0.13 um" }
