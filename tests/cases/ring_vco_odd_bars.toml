# ==============================================================================
# ring_vco_odd_bars.toml    ring VCO with an odd count of resistor bars
# ==============================================================================
# Written by tests/cases/ring_vco_cases.py from the [ring_vco] tables of
# designs/lo_pll.toml, with one change.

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

[ring_vco]
cell        = "ring_vco"
stages      = 4
output_load = "50 fF"

[ring_vco.ring]
pair = { w = "14 um",  l = "0.13 um", ng = 4 }
load = { w = "6.6 um", l = "0.13 um", ng = 2 }
tail = { w = "21 um",  l = "0.13 um", ng = 6 }

[ring_vco.replica]
replica_pair     = { w = "6 um",   l = "0.13 um", ng = 2 }
replica_load     = { w = "3.3 um", l = "0.13 um", ng = 2 }
replica_tail     = { w = "10.5 um", l = "0.13 um", ng = 3 }
reference_switch = { w = "1 um",   l = "0.13 um" }

[ring_vco.amplifier]
amplifier_bias        = { w = "4 um", l = "0.13 um" }
amplifier_bias_sink   = { w = "4 um", l = "1 um" }
amplifier_common_gate = { w = "4 um", l = "0.13 um" }
amplifier_sink        = { w = "4 um", l = "1 um" }

[ring_vco.bias]
beta_diode   = { w = "4 um",   l = "1 um" }
beta_wide    = { w = "16 um",  l = "1 um",    ng = 4 }
beta_mirror  = { w = "2.5 um", l = "1 um" }
beta_top     = { w = "2.5 um", l = "1 um" }
start_pmos   = { w = "0.3 um", l = "4 um" }
start_nmos   = { w = "4 um",   l = "1 um" }
start_pull   = { w = "1 um",   l = "0.13 um" }
start_enable = { w = "1 um",   l = "0.13 um" }

[ring_vco.converter]
base                = { w = "13.6 um",  l = "1 um",    ng = 4 }
control             = { w = "16 um",    l = "0.5 um",  ng = 4 }
limit               = { w = "20 um",    l = "1 um",    ng = 5 }
control_diode       = { w = "2 um",     l = "0.25 um" }
control_mirror      = { w = "11.25 um", l = "0.25 um", ng = 3 }
tail_diode          = { w = "4 um",     l = "0.13 um" }
compensation_switch = { w = "1 um",     l = "0.13 um" }
compensation_diode  = { w = "3 um",     l = "1 um" }
compensation_sink   = { w = "12 um",    l = "1 um",    ng = 3 }
threshold_sense     = { w = "4 um",     l = "1 um" }
threshold_follower  = { w = "8 um",     l = "0.5 um",  ng = 2 }
threshold_diode     = { w = "2.5 um",   l = "1 um" }
threshold_mirror    = { w = "2.5 um",   l = "1 um" }
threshold_output    = { w = "21.9 um",  l = "1 um",    ng = 6 }
threshold_start     = { w = "0.5 um",   l = "1 um" }

[ring_vco.buffer]
buffer_pair  = { w = "2 um",    l = "0.13 um", ng = 2 }
buffer_tail  = { w = "6 um",    l = "0.13 um", ng = 2 }
buffer_diode = { w = "2 um",    l = "0.13 um", ng = 2 }
buffer_copy  = { w = "2 um",    l = "0.13 um", ng = 2 }
buffer_down  = { w = "1 um",    l = "0.13 um" }
level_source = { w = "6 um",    l = "0.13 um", ng = 6 }
level_sink   = { w = "3 um",    l = "0.13 um", ng = 3 }
level_park_p = { w = "0.5 um",  l = "0.13 um" }
level_park_n = { w = "0.5 um",  l = "0.13 um" }
feedback_n   = { w = "0.5 um",  l = "0.13 um" }
feedback_p   = { w = "0.5 um",  l = "0.13 um" }
square_n     = { w = "2 um",    l = "0.13 um", ng = 2 }
square_p     = { w = "4 um",    l = "0.13 um", ng = 2 }
sharp_n      = { w = "2 um",    l = "0.13 um", ng = 2 }
sharp_p      = { w = "4 um",    l = "0.13 um", ng = 2 }
clock_n      = { w = "1 um",    l = "0.13 um" }
clock_p      = { w = "2 um",    l = "0.13 um" }
out_middle_n = { w = "1.5 um",  l = "0.13 um" }
out_middle_p = { w = "3 um",    l = "0.13 um", ng = 2 }
out_last_n   = { w = "4 um",    l = "0.13 um", ng = 2 }
out_last_p   = { w = "8 um",    l = "0.13 um", ng = 4 }
cross_n      = { w = "0.3 um",  l = "0.26 um" }
cross_p      = { w = "0.3 um",  l = "0.13 um" }

[ring_vco.control]
enable_n = { w = "0.5 um", l = "0.13 um" }
enable_p = { w = "0.5 um", l = "0.13 um" }
park_n   = { w = "0.5 um", l = "0.13 um" }
park_p   = { w = "0.5 um", l = "0.13 um" }

[ring_vco.resistors]
beta             = { w = "0.5 um", l = "4 um",    bars = 3 }
control          = { w = "0.5 um", l = "4 um",    bars = 16 }
reference_top    = { w = "0.5 um", l = "4 um",    bars = 6 }
reference_bottom = { w = "0.5 um", l = "3.5 um",  bars = 8 }
compensation     = { w = "0.5 um", l = "3.65 um", bars = 8 }
threshold        = { w = "0.5 um", l = "4 um",    bars = 20 }
