* compensated.sp    ring VCO with a corner-tracking converter
* ==============================================================================

.subckt ring_vco_compensated vctrl enable clk_p clk_n out_p out_n vdd vdd_buffer vss

* Enable
Xenable_pmos enable_b enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xenable_nmos enable_b enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Beta multiplier
Xbeta_diode beta_n beta_n vss vss sg13_lv_nmos w=4u l=1u ng=1
Xbeta_wide beta_p beta_n beta_source vss sg13_lv_nmos w=16u l=1u ng=4
Xbeta_resistor_1 beta_source beta_resistor_bar1 vss rppd w=0.5u l=4u
Xbeta_resistor_2 beta_resistor_bar1 beta_resistor_bar2 vss rppd w=0.5u l=4u
Xbeta_resistor_3 beta_resistor_bar2 beta_resistor_bar3 vss rppd w=0.5u l=4u
Xbeta_resistor_4 beta_resistor_bar3 vss vss rppd w=0.5u l=4u
Xbeta_mirror beta_n beta_p vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1
Xbeta_top beta_p beta_p vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1

* Start-up
Xstart_pmos start enable_b vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1
Xstart_nmos start beta_n vss vss sg13_lv_nmos w=4u l=1u ng=1
Xstart_pull beta_p start start_source vss sg13_lv_nmos w=1u l=0.13u ng=1
Xstart_enable start_source enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Compensation sink
* Subtracts (VDD - 2 Vgs) / R, which falls at ss_hot and rises at ff_cold,
* so the tail current moves against the vctrl stage's 1 / R.
Xcompensation_switch compensation_top enable_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xcompensation_resistor_1 compensation_top compensation_resistor_bar1 vss rppd w=0.5u l=3.65u
Xcompensation_resistor_2 compensation_resistor_bar1 compensation_resistor_bar2 vss rppd w=0.5u l=3.65u
Xcompensation_resistor_3 compensation_resistor_bar2 compensation_resistor_bar3 vss rppd w=0.5u l=3.65u
Xcompensation_resistor_4 compensation_resistor_bar3 compensation_resistor_bar4 vss rppd w=0.5u l=3.65u
Xcompensation_resistor_5 compensation_resistor_bar4 compensation_resistor_bar5 vss rppd w=0.5u l=3.65u
Xcompensation_resistor_6 compensation_resistor_bar5 compensation_resistor_bar6 vss rppd w=0.5u l=3.65u
Xcompensation_resistor_7 compensation_resistor_bar6 compensation_resistor_bar7 vss rppd w=0.5u l=3.65u
Xcompensation_resistor_8 compensation_resistor_bar7 compensation_resistor_bar8 vss rppd w=0.5u l=3.65u
Xcompensation_resistor_9 compensation_resistor_bar8 compensation_resistor_bar9 vss rppd w=0.5u l=3.65u
Xcompensation_resistor_10 compensation_resistor_bar9 compensation_resistor_bar10 vss rppd w=0.5u l=3.65u
Xcompensation_resistor_11 compensation_resistor_bar10 compensation_resistor_bar11 vss rppd w=0.5u l=3.65u
Xcompensation_resistor_12 compensation_resistor_bar11 compensation_upper vss rppd w=0.5u l=3.65u
Xcompensation_upper compensation_upper compensation_upper compensation_lower vss sg13_lv_nmos w=3u l=1u ng=1
Xcompensation_lower compensation_lower compensation_lower vss vss sg13_lv_nmos w=3u l=1u ng=1
Xcompensation_sink tail_gate compensation_lower vss vss sg13_lv_nmos w=4u l=1u ng=1

* Converter
Xbase tail_gate beta_p vdd vdd sg13_lv_pmos w=15u l=1u ng=4
Xcontrol control_drain vctrl control_source vss sg13_lv_nmos w=16u l=0.5u ng=4
Xcontrol_resistor_1 control_source control_resistor_bar1 vss rppd w=0.5u l=4u
Xcontrol_resistor_2 control_resistor_bar1 control_resistor_bar2 vss rppd w=0.5u l=4u
Xcontrol_resistor_3 control_resistor_bar2 control_resistor_bar3 vss rppd w=0.5u l=4u
Xcontrol_resistor_4 control_resistor_bar3 control_resistor_bar4 vss rppd w=0.5u l=4u
Xcontrol_resistor_5 control_resistor_bar4 control_resistor_bar5 vss rppd w=0.5u l=4u
Xcontrol_resistor_6 control_resistor_bar5 control_resistor_bar6 vss rppd w=0.5u l=4u
Xcontrol_resistor_7 control_resistor_bar6 control_resistor_bar7 vss rppd w=0.5u l=4u
Xcontrol_resistor_8 control_resistor_bar7 control_resistor_bar8 vss rppd w=0.5u l=4u
Xcontrol_resistor_9 control_resistor_bar8 control_resistor_bar9 vss rppd w=0.5u l=4u
Xcontrol_resistor_10 control_resistor_bar9 limit vss rppd w=0.5u l=4u
Xlimit limit beta_n vss vss sg13_lv_nmos w=20u l=1u ng=5
Xcontrol_diode control_drain control_drain vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1
Xcontrol_mirror tail_gate control_drain vdd vdd sg13_lv_pmos w=6u l=0.25u ng=2
Xtail_diode tail_gate tail_gate vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* Ring
Xpair_a1 ring2_n ring1_p tail1 vss sg13_lv_nmos w=9u l=0.13u ng=3
Xpair_b1 ring2_p ring1_n tail1 vss sg13_lv_nmos w=9u l=0.13u ng=3
Xload_a1 ring2_n load_gate vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
Xload_b1 ring2_p load_gate vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
Xtail1 tail1 tail_gate vss vss sg13_lv_nmos w=12u l=0.13u ng=3

Xpair_a2 ring3_n ring2_p tail2 vss sg13_lv_nmos w=9u l=0.13u ng=3
Xpair_b2 ring3_p ring2_n tail2 vss sg13_lv_nmos w=9u l=0.13u ng=3
Xload_a2 ring3_n load_gate vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
Xload_b2 ring3_p load_gate vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
Xtail2 tail2 tail_gate vss vss sg13_lv_nmos w=12u l=0.13u ng=3

Xpair_a3 ring4_n ring3_p tail3 vss sg13_lv_nmos w=9u l=0.13u ng=3
Xpair_b3 ring4_p ring3_n tail3 vss sg13_lv_nmos w=9u l=0.13u ng=3
Xload_a3 ring4_n load_gate vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
Xload_b3 ring4_p load_gate vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
Xtail3 tail3 tail_gate vss vss sg13_lv_nmos w=12u l=0.13u ng=3

Xpair_a4 ring1_p ring4_p tail4 vss sg13_lv_nmos w=9u l=0.13u ng=3
Xpair_b4 ring1_n ring4_n tail4 vss sg13_lv_nmos w=9u l=0.13u ng=3
Xload_a4 ring1_p load_gate vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
Xload_b4 ring1_n load_gate vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
Xtail4 tail4 tail_gate vss vss sg13_lv_nmos w=12u l=0.13u ng=3

* Replica
Xreplica_pair replica vdd replica_tail vss sg13_lv_nmos w=4.5u l=0.13u ng=2
Xreplica_load replica load_gate vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
Xreplica_tail replica_tail tail_gate vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* Swing reference
Xreference_top_1 vdd reference_top_bar1 vss rppd w=0.5u l=4u
Xreference_top_2 reference_top_bar1 reference_top_bar2 vss rppd w=0.5u l=4u
Xreference_top_3 reference_top_bar2 reference_top_bar3 vss rppd w=0.5u l=4u
Xreference_top_4 reference_top_bar3 reference_top_bar4 vss rppd w=0.5u l=4u
Xreference_top_5 reference_top_bar4 reference_top_bar5 vss rppd w=0.5u l=4u
Xreference_top_6 reference_top_bar5 reference vss rppd w=0.5u l=4u
Xreference_bottom_1 reference reference_bottom_bar1 vss rppd w=0.5u l=3.5u
Xreference_bottom_2 reference_bottom_bar1 reference_bottom_bar2 vss rppd w=0.5u l=3.5u
Xreference_bottom_3 reference_bottom_bar2 reference_bottom_bar3 vss rppd w=0.5u l=3.5u
Xreference_bottom_4 reference_bottom_bar3 reference_bottom_bar4 vss rppd w=0.5u l=3.5u
Xreference_bottom_5 reference_bottom_bar4 reference_bottom_bar5 vss rppd w=0.5u l=3.5u
Xreference_bottom_6 reference_bottom_bar5 reference_bottom_bar6 vss rppd w=0.5u l=3.5u
Xreference_bottom_7 reference_bottom_bar6 reference_bottom_bar7 vss rppd w=0.5u l=3.5u
Xreference_bottom_8 reference_bottom_bar7 reference_switch vss rppd w=0.5u l=3.5u
Xreference_switch reference_switch enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Replica amplifier
* A common-gate PMOS from the replica node to load_gate. Its bias copy on the
* reference cancels its Vgs, so the loop holds the replica at the reference.
Xamplifier_bias amplifier_gate amplifier_gate reference vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xamplifier_bias_sink amplifier_gate beta_n vss vss sg13_lv_nmos w=4u l=1u ng=1
Xamplifier_common_gate load_gate amplifier_gate replica vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xamplifier_sink load_gate beta_n vss vss sg13_lv_nmos w=4u l=1u ng=1

* Parking
Xpark_beta beta_p enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xpark_beta_n beta_n enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpark_control control_drain enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xpark_tail tail_gate enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpark_load load_gate enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Buffers
Xbuffer_pair_p buffer_left ring1_p buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=2
Xbuffer_pair_n buffer_right ring1_n buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=2
Xbuffer_tail buffer_tail tail_gate vss vss sg13_lv_nmos w=6u l=0.13u ng=2
Xbuffer_diode_p buffer_left buffer_left vdd_buffer vdd_buffer sg13_lv_pmos w=2u l=0.13u ng=2
Xbuffer_diode_n buffer_right buffer_right vdd_buffer vdd_buffer sg13_lv_pmos w=2u l=0.13u ng=2

Xbuffer_copy_left buffer_down_left buffer_left vdd_buffer vdd_buffer sg13_lv_pmos w=2u l=0.13u ng=2
Xbuffer_down_left buffer_down_left buffer_down_left vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xbuffer_copy_right buffer_down_right buffer_right vdd_buffer vdd_buffer sg13_lv_pmos w=2u l=0.13u ng=2
Xbuffer_down_right buffer_down_right buffer_down_right vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* The push-pull nodes park at opposite rails, or the cross-coupled inverters
* fight with enable low.
Xbuffer_p_source buffer_p_level buffer_left vdd_buffer vdd_buffer sg13_lv_pmos w=6u l=0.13u ng=6
Xbuffer_p_sink buffer_p_level buffer_down_right vss vss sg13_lv_nmos w=3u l=0.13u ng=3
Xbuffer_p_park buffer_p_level enable vdd_buffer vdd_buffer sg13_lv_pmos w=0.5u l=0.13u ng=1
Xbuffer_p_feedback_nmos buffer_p_level enable buffer_p_square vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbuffer_p_feedback_pmos buffer_p_level enable_b buffer_p_square vdd_buffer sg13_lv_pmos w=0.5u l=0.13u ng=1
Xbuffer_p_square_nmos buffer_p_square buffer_p_level vss vss sg13_lv_nmos w=2u l=0.13u ng=2
Xbuffer_p_square_pmos buffer_p_square buffer_p_level vdd_buffer vdd_buffer sg13_lv_pmos w=4u l=0.13u ng=2
Xbuffer_p_sharp_nmos buffer_p_sharp buffer_p_square vss vss sg13_lv_nmos w=2u l=0.13u ng=2
Xbuffer_p_sharp_pmos buffer_p_sharp buffer_p_square vdd_buffer vdd_buffer sg13_lv_pmos w=4u l=0.13u ng=2
Xbuffer_p_clock_nmos clk_p buffer_p_sharp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xbuffer_p_clock_pmos clk_p buffer_p_sharp vdd_buffer vdd_buffer sg13_lv_pmos w=2u l=0.13u ng=1
Xbuffer_p_out_middle_nmos buffer_p_out_middle buffer_p_sharp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xbuffer_p_out_middle_pmos buffer_p_out_middle buffer_p_sharp vdd_buffer vdd_buffer sg13_lv_pmos w=3u l=0.13u ng=2
Xbuffer_p_out_last_nmos out_p buffer_p_out_middle vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xbuffer_p_out_last_pmos out_p buffer_p_out_middle vdd_buffer vdd_buffer sg13_lv_pmos w=8u l=0.13u ng=4

Xbuffer_n_source buffer_n_level buffer_right vdd_buffer vdd_buffer sg13_lv_pmos w=6u l=0.13u ng=6
Xbuffer_n_sink buffer_n_level buffer_down_left vss vss sg13_lv_nmos w=3u l=0.13u ng=3
Xbuffer_n_park buffer_n_level enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbuffer_n_feedback_nmos buffer_n_level enable buffer_n_square vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbuffer_n_feedback_pmos buffer_n_level enable_b buffer_n_square vdd_buffer sg13_lv_pmos w=0.5u l=0.13u ng=1
Xbuffer_n_square_nmos buffer_n_square buffer_n_level vss vss sg13_lv_nmos w=2u l=0.13u ng=2
Xbuffer_n_square_pmos buffer_n_square buffer_n_level vdd_buffer vdd_buffer sg13_lv_pmos w=4u l=0.13u ng=2
Xbuffer_n_sharp_nmos buffer_n_sharp buffer_n_square vss vss sg13_lv_nmos w=2u l=0.13u ng=2
Xbuffer_n_sharp_pmos buffer_n_sharp buffer_n_square vdd_buffer vdd_buffer sg13_lv_pmos w=4u l=0.13u ng=2
Xbuffer_n_clock_nmos clk_n buffer_n_sharp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xbuffer_n_clock_pmos clk_n buffer_n_sharp vdd_buffer vdd_buffer sg13_lv_pmos w=2u l=0.13u ng=1
Xbuffer_n_out_middle_nmos buffer_n_out_middle buffer_n_sharp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xbuffer_n_out_middle_pmos buffer_n_out_middle buffer_n_sharp vdd_buffer vdd_buffer sg13_lv_pmos w=3u l=0.13u ng=2
Xbuffer_n_out_last_nmos out_n buffer_n_out_middle vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xbuffer_n_out_last_pmos out_n buffer_n_out_middle vdd_buffer vdd_buffer sg13_lv_pmos w=8u l=0.13u ng=4

Xbuffer_cross_square_p_nmos buffer_n_square buffer_p_square vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbuffer_cross_square_p_pmos buffer_n_square buffer_p_square vdd_buffer vdd_buffer sg13_lv_pmos w=0.3u l=0.13u ng=1
Xbuffer_cross_square_n_nmos buffer_p_square buffer_n_square vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbuffer_cross_square_n_pmos buffer_p_square buffer_n_square vdd_buffer vdd_buffer sg13_lv_pmos w=0.3u l=0.13u ng=1
Xbuffer_cross_sharp_p_nmos buffer_n_sharp buffer_p_sharp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbuffer_cross_sharp_p_pmos buffer_n_sharp buffer_p_sharp vdd_buffer vdd_buffer sg13_lv_pmos w=0.3u l=0.13u ng=1
Xbuffer_cross_sharp_n_nmos buffer_p_sharp buffer_n_sharp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbuffer_cross_sharp_n_pmos buffer_p_sharp buffer_n_sharp vdd_buffer vdd_buffer sg13_lv_pmos w=0.3u l=0.13u ng=1


.ends ring_vco_compensated
