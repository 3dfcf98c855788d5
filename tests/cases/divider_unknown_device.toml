# ==============================================================================
# divider_unknown_device.toml    divider with a device of no role
# ==============================================================================

[design]
name       = "lo_pll"
technology = "../../tech/sg13g2_lv.toml"

[loop]
reference = "109.375 MHz"
modulus   = 32

[cap_array]
cell        = "cap_array"
device      = "cap_cmim"
unit_width  = "12 um"
unit_height = "12 um"
dummy_rings = 1
members     = [{ name = "c1", units = 4 }, { name = "c2", units = 4 }]

[divider]
cell = "divider"

[divider.first]
load             = { w = "0.6 um",  l = "0.13 um" }
sense            = { w = "1 um",    l = "0.13 um" }
latch            = { w = "1 um",    l = "0.13 um" }
clock            = { w = "2 um",    l = "0.13 um", ng = 2 }
tail             = { w = "2 um",    l = "0.5 um",  ng = 2 }
reference        = { w = "1 um",    l = "1 um" }
diode            = { w = "0.4 um",  l = "0.5 um" }
bias_off         = { w = "0.3 um",  l = "0.13 um" }
converter_tail   = { w = "1 um",    l = "0.5 um" }
converter_pair   = { w = "1 um",    l = "0.13 um" }
converter_load   = { w = "0.4 um",  l = "0.2 um" }
converter_output = { w = "1 um",    l = "0.13 um" }
converter_hold   = { w = "0.3 um",  l = "0.13 um" }
driver_n         = { w = "0.6 um",  l = "0.13 um" }
driver_p         = { w = "1 um",    l = "0.13 um" }

[divider.later]
data_p           = { w = "1 um",    l = "0.13 um" }
clock_p          = { w = "1 um",    l = "0.13 um" }
data_n           = { w = "0.6 um",  l = "0.13 um" }
precharge_p      = { w = "1 um",    l = "0.13 um" }
evaluate_n       = { w = "0.6 um",  l = "0.13 um" }
evaluate_clock_n = { w = "0.6 um",  l = "0.13 um" }
output_p         = { w = "1 um",    l = "0.13 um" }
output_clock_n   = { w = "0.6 um",  l = "0.13 um" }
output_n         = { w = "0.6 um",  l = "0.13 um" }
hold_p           = { w = "0.3 um",  l = "0.13 um" }
keeper_p         = { w = "0.3 um",  l = "0.13 um" }
inverter_n       = { w = "0.4 um",  l = "0.13 um" }
inverter_p       = { w = "0.6 um",  l = "0.13 um" }

[divider.control]
enable_n         = { w = "0.3 um",  l = "0.13 um" }
enable_p         = { w = "0.5 um",  l = "0.13 um" }
