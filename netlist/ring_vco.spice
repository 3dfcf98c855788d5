* written by pllgen netlist designs/lo_pll.toml
.subckt ring_vco vctrl enable clk_p clk_n out_p out_n vdd vdd_buffer vss
XENABLE_N_0_0 enable_b enable vss vss sg13_lv_nmos w=0.5u l=0.13u
XBETA_DIODE_0_0 beta_n beta_n vss vss sg13_lv_nmos w=4u l=1u
XBETA_WIDE_0_0 beta_p beta_n beta_source vss sg13_lv_nmos w=4u l=1u
XBETA_WIDE_0_1 beta_source beta_n beta_p vss sg13_lv_nmos w=4u l=1u
XBETA_WIDE_0_2 beta_p beta_n beta_source vss sg13_lv_nmos w=4u l=1u
XBETA_WIDE_0_3 beta_source beta_n beta_p vss sg13_lv_nmos w=4u l=1u
XSTART_NMOS_0_0 start beta_n vss vss sg13_lv_nmos w=4u l=1u
XSTART_PULL_0_0 start_source start beta_p vss sg13_lv_nmos w=1u l=0.13u
XSTART_ENABLE_1_0 start_source enable vss vss sg13_lv_nmos w=1u l=0.13u
XBETA_PARK_N_0_0 beta_n enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XCONTROL_0_0 control_drain vctrl control_source vss sg13_lv_nmos w=4u l=0.5u
XCONTROL_0_1 control_source vctrl control_drain vss sg13_lv_nmos w=4u l=0.5u
XCONTROL_0_2 control_drain vctrl control_source vss sg13_lv_nmos w=4u l=0.5u
XCONTROL_0_3 control_source vctrl control_drain vss sg13_lv_nmos w=4u l=0.5u
XLIMIT_0_0 limit beta_n vss vss sg13_lv_nmos w=4u l=1u
XLIMIT_0_1 limit beta_n vss vss sg13_lv_nmos w=4u l=1u
XLIMIT_0_2 limit beta_n vss vss sg13_lv_nmos w=4u l=1u
XLIMIT_0_3 limit beta_n vss vss sg13_lv_nmos w=4u l=1u
XLIMIT_0_4 limit beta_n vss vss sg13_lv_nmos w=4u l=1u
XTAIL_DIODE_0_0 tail_gate tail_gate vss vss sg13_lv_nmos w=4u l=0.13u
XTAIL_PARK_N_0_0 tail_gate enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XCOMPENSATION_DIODE_0_0 compensation_lower compensation_upper compensation_upper vss sg13_lv_nmos w=3u l=1u
XCOMPENSATION_DIODE_1_0 compensation_lower compensation_lower vss vss sg13_lv_nmos w=3u l=1u
XCOMPENSATION_SINK_0_0 tail_gate compensation_lower vss vss sg13_lv_nmos w=4u l=1u
XCOMPENSATION_SINK_0_1 tail_gate compensation_lower vss vss sg13_lv_nmos w=4u l=1u
XCOMPENSATION_SINK_0_2 tail_gate compensation_lower vss vss sg13_lv_nmos w=4u l=1u
XTHRESHOLD_SENSE_0_0 threshold_gate threshold_source vss vss sg13_lv_nmos w=4u l=1u
XTHRESHOLD_FOLLOWER_0_0 threshold_bias threshold_gate threshold_source vss sg13_lv_nmos w=4u l=0.5u
XTHRESHOLD_FOLLOWER_0_1 threshold_source threshold_gate threshold_bias vss sg13_lv_nmos w=4u l=0.5u
XTHRESHOLD_PARK_N_0_0 threshold_gate enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XREFERENCE_SWITCH_0_0 reference_switch enable vss vss sg13_lv_nmos w=1u l=0.13u
XREPLICA_PAIR_0_0 replica vdd replica_tail vss sg13_lv_nmos w=3u l=0.13u
XREPLICA_PAIR_0_1 replica_tail vdd replica vss sg13_lv_nmos w=3u l=0.13u
XREPLICA_TAIL_0_0 replica_tail tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XREPLICA_TAIL_0_1 replica_tail tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XREPLICA_TAIL_0_2 replica_tail tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XAMPLIFIER_BIAS_SINK_0_0 amplifier_gate beta_n vss vss sg13_lv_nmos w=4u l=1u
XAMPLIFIER_SINK_0_0 load_gate beta_n vss vss sg13_lv_nmos w=4u l=1u
XLOAD_PARK_N_0_0 load_gate enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XCELL1_PAIR_0_0 ring2_n ring1_p tail1 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL1_PAIR_0_1 tail1 ring1_p ring2_n vss sg13_lv_nmos w=3.5u l=0.13u
XCELL1_PAIR_0_2 ring2_n ring1_p tail1 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL1_PAIR_0_3 tail1 ring1_p ring2_n vss sg13_lv_nmos w=3.5u l=0.13u
XCELL1_PAIR_1_0 ring2_p ring1_n tail1 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL1_PAIR_1_1 tail1 ring1_n ring2_p vss sg13_lv_nmos w=3.5u l=0.13u
XCELL1_PAIR_1_2 ring2_p ring1_n tail1 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL1_PAIR_1_3 tail1 ring1_n ring2_p vss sg13_lv_nmos w=3.5u l=0.13u
XCELL1_TAIL_0_0 tail1 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL1_TAIL_0_1 tail1 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL1_TAIL_0_2 tail1 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL1_TAIL_0_3 tail1 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL1_TAIL_0_4 tail1 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL1_TAIL_0_5 tail1 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL4_PAIR_0_0 ring1_p ring4_p tail4 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL4_PAIR_0_1 tail4 ring4_p ring1_p vss sg13_lv_nmos w=3.5u l=0.13u
XCELL4_PAIR_0_2 ring1_p ring4_p tail4 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL4_PAIR_0_3 tail4 ring4_p ring1_p vss sg13_lv_nmos w=3.5u l=0.13u
XCELL4_PAIR_1_0 ring1_n ring4_n tail4 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL4_PAIR_1_1 tail4 ring4_n ring1_n vss sg13_lv_nmos w=3.5u l=0.13u
XCELL4_PAIR_1_2 ring1_n ring4_n tail4 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL4_PAIR_1_3 tail4 ring4_n ring1_n vss sg13_lv_nmos w=3.5u l=0.13u
XCELL4_TAIL_0_0 tail4 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL4_TAIL_0_1 tail4 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL4_TAIL_0_2 tail4 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL4_TAIL_0_3 tail4 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL4_TAIL_0_4 tail4 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL4_TAIL_0_5 tail4 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL2_PAIR_0_0 ring3_n ring2_p tail2 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL2_PAIR_0_1 tail2 ring2_p ring3_n vss sg13_lv_nmos w=3.5u l=0.13u
XCELL2_PAIR_0_2 ring3_n ring2_p tail2 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL2_PAIR_0_3 tail2 ring2_p ring3_n vss sg13_lv_nmos w=3.5u l=0.13u
XCELL2_PAIR_1_0 ring3_p ring2_n tail2 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL2_PAIR_1_1 tail2 ring2_n ring3_p vss sg13_lv_nmos w=3.5u l=0.13u
XCELL2_PAIR_1_2 ring3_p ring2_n tail2 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL2_PAIR_1_3 tail2 ring2_n ring3_p vss sg13_lv_nmos w=3.5u l=0.13u
XCELL2_TAIL_0_0 tail2 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL2_TAIL_0_1 tail2 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL2_TAIL_0_2 tail2 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL2_TAIL_0_3 tail2 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL2_TAIL_0_4 tail2 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL2_TAIL_0_5 tail2 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL3_PAIR_0_0 ring4_n ring3_p tail3 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL3_PAIR_0_1 tail3 ring3_p ring4_n vss sg13_lv_nmos w=3.5u l=0.13u
XCELL3_PAIR_0_2 ring4_n ring3_p tail3 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL3_PAIR_0_3 tail3 ring3_p ring4_n vss sg13_lv_nmos w=3.5u l=0.13u
XCELL3_PAIR_1_0 ring4_p ring3_n tail3 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL3_PAIR_1_1 tail3 ring3_n ring4_p vss sg13_lv_nmos w=3.5u l=0.13u
XCELL3_PAIR_1_2 ring4_p ring3_n tail3 vss sg13_lv_nmos w=3.5u l=0.13u
XCELL3_PAIR_1_3 tail3 ring3_n ring4_p vss sg13_lv_nmos w=3.5u l=0.13u
XCELL3_TAIL_0_0 tail3 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL3_TAIL_0_1 tail3 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL3_TAIL_0_2 tail3 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL3_TAIL_0_3 tail3 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL3_TAIL_0_4 tail3 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XCELL3_TAIL_0_5 tail3 tail_gate vss vss sg13_lv_nmos w=3.5u l=0.13u
XBUFFER_PAIR_0_0 buffer_left ring3_p buffer_tail vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_PAIR_0_1 buffer_tail ring3_p buffer_left vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_PAIR_1_0 buffer_right ring3_n buffer_tail vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_PAIR_1_1 buffer_tail ring3_n buffer_right vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_TAIL_0_0 buffer_tail tail_gate vss vss sg13_lv_nmos w=3u l=0.13u
XBUFFER_TAIL_0_1 buffer_tail tail_gate vss vss sg13_lv_nmos w=3u l=0.13u
XBUFFER_DOWN_0_0 buffer_down_left buffer_down_left vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_DOWN_1_0 buffer_down_right buffer_down_right vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_P_LEVEL_SINK_0_0 buffer_p_level buffer_down_right vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_P_LEVEL_SINK_0_1 buffer_p_level buffer_down_right vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_P_LEVEL_SINK_0_2 buffer_p_level buffer_down_right vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_P_FEEDBACK_N_0_0 buffer_p_level enable buffer_p_square vss sg13_lv_nmos w=0.5u l=0.13u
XBUFFER_P_SQUARE_N_0_0 buffer_p_square buffer_p_level vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_P_SQUARE_N_0_1 buffer_p_square buffer_p_level vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_P_SHARP_N_0_0 buffer_p_sharp buffer_p_square vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_P_SHARP_N_0_1 buffer_p_sharp buffer_p_square vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_P_CLOCK_N_0_0 clk_p buffer_p_sharp vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_P_OUT_MIDDLE_N_0_0 buffer_p_out_middle buffer_p_sharp vss vss sg13_lv_nmos w=1.5u l=0.13u
XBUFFER_P_OUT_LAST_N_0_0 out_p buffer_p_out_middle vss vss sg13_lv_nmos w=2u l=0.13u
XBUFFER_P_OUT_LAST_N_0_1 out_p buffer_p_out_middle vss vss sg13_lv_nmos w=2u l=0.13u
XCROSS_SQUARE_P_CROSS_N_0_0 buffer_n_square buffer_p_square vss vss sg13_lv_nmos w=0.3u l=0.26u
XCROSS_SQUARE_N_CROSS_N_0_0 buffer_p_square buffer_n_square vss vss sg13_lv_nmos w=0.3u l=0.26u
XCROSS_SHARP_P_CROSS_N_0_0 buffer_n_sharp buffer_p_sharp vss vss sg13_lv_nmos w=0.3u l=0.26u
XCROSS_SHARP_N_CROSS_N_0_0 buffer_p_sharp buffer_n_sharp vss vss sg13_lv_nmos w=0.3u l=0.26u
XBUFFER_N_LEVEL_SINK_0_0 buffer_n_level buffer_down_left vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_N_LEVEL_SINK_0_1 buffer_n_level buffer_down_left vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_N_LEVEL_SINK_0_2 buffer_n_level buffer_down_left vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_N_LEVEL_PARK_N_0_0 buffer_n_level enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XBUFFER_N_FEEDBACK_N_0_0 buffer_n_level enable buffer_n_square vss sg13_lv_nmos w=0.5u l=0.13u
XBUFFER_N_SQUARE_N_0_0 buffer_n_square buffer_n_level vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_N_SQUARE_N_0_1 buffer_n_square buffer_n_level vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_N_SHARP_N_0_0 buffer_n_sharp buffer_n_square vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_N_SHARP_N_0_1 buffer_n_sharp buffer_n_square vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_N_CLOCK_N_0_0 clk_n buffer_n_sharp vss vss sg13_lv_nmos w=1u l=0.13u
XBUFFER_N_OUT_MIDDLE_N_0_0 buffer_n_out_middle buffer_n_sharp vss vss sg13_lv_nmos w=1.5u l=0.13u
XBUFFER_N_OUT_LAST_N_0_0 out_n buffer_n_out_middle vss vss sg13_lv_nmos w=2u l=0.13u
XBUFFER_N_OUT_LAST_N_0_1 out_n buffer_n_out_middle vss vss sg13_lv_nmos w=2u l=0.13u
XENABLE_P_0_0 enable_b enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XBETA_MIRROR_0_0 beta_n beta_p vdd vdd sg13_lv_pmos w=2.5u l=1u
XBETA_TOP_0_0 beta_p beta_p vdd vdd sg13_lv_pmos w=2.5u l=1u
XSTART_PMOS_0_0 start enable_b vdd vdd sg13_lv_pmos w=0.3u l=4u
XPARK_P_0_0 beta_p enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XCONTROL_DIODE_0_0 control_drain control_drain vdd vdd sg13_lv_pmos w=2u l=0.25u
XCONTROL_MIRROR_0_0 tail_gate control_drain vdd vdd sg13_lv_pmos w=3.75u l=0.25u
XCONTROL_MIRROR_0_1 tail_gate control_drain vdd vdd sg13_lv_pmos w=3.75u l=0.25u
XCONTROL_MIRROR_0_2 tail_gate control_drain vdd vdd sg13_lv_pmos w=3.75u l=0.25u
XCONTROL_PARK_P_0_0 control_drain enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XBASE_0_0 tail_gate beta_p vdd vdd sg13_lv_pmos w=3.4u l=1u
XBASE_0_1 tail_gate beta_p vdd vdd sg13_lv_pmos w=3.4u l=1u
XBASE_0_2 tail_gate beta_p vdd vdd sg13_lv_pmos w=3.4u l=1u
XBASE_0_3 tail_gate beta_p vdd vdd sg13_lv_pmos w=3.4u l=1u
XCOMPENSATION_SWITCH_0_0 compensation_top enable_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XTHRESHOLD_DIODE_0_0 threshold_bias threshold_bias vdd vdd sg13_lv_pmos w=2.5u l=1u
XTHRESHOLD_MIRROR_0_0 threshold_gate threshold_bias vdd vdd sg13_lv_pmos w=2.5u l=1u
XTHRESHOLD_START_0_0 threshold_gate beta_p vdd vdd sg13_lv_pmos w=0.5u l=1u
XTHRESHOLD_OUTPUT_0_0 tail_gate threshold_bias vdd vdd sg13_lv_pmos w=3.65u l=1u
XTHRESHOLD_OUTPUT_0_1 tail_gate threshold_bias vdd vdd sg13_lv_pmos w=3.65u l=1u
XTHRESHOLD_OUTPUT_0_2 tail_gate threshold_bias vdd vdd sg13_lv_pmos w=3.65u l=1u
XTHRESHOLD_OUTPUT_0_3 tail_gate threshold_bias vdd vdd sg13_lv_pmos w=3.65u l=1u
XTHRESHOLD_OUTPUT_0_4 tail_gate threshold_bias vdd vdd sg13_lv_pmos w=3.65u l=1u
XTHRESHOLD_OUTPUT_0_5 tail_gate threshold_bias vdd vdd sg13_lv_pmos w=3.65u l=1u
XTHRESHOLD_PARK_P_0_0 threshold_bias enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XREPLICA_LOAD_0_0 replica load_gate vdd vdd sg13_lv_pmos w=1.65u l=0.13u
XREPLICA_LOAD_0_1 replica load_gate vdd vdd sg13_lv_pmos w=1.65u l=0.13u
XAMPLIFIER_BIAS_0_0 amplifier_gate amplifier_gate reference vdd sg13_lv_pmos w=4u l=0.13u
XAMPLIFIER_COMMON_GATE_0_0 load_gate amplifier_gate replica vdd sg13_lv_pmos w=4u l=0.13u
XCELL1_LOAD_0_0 ring2_n load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL1_LOAD_0_1 ring2_n load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL1_LOAD_1_0 ring2_p load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL1_LOAD_1_1 ring2_p load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL4_LOAD_0_0 ring1_p load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL4_LOAD_0_1 ring1_p load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL4_LOAD_1_0 ring1_n load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL4_LOAD_1_1 ring1_n load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL2_LOAD_0_0 ring3_n load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL2_LOAD_0_1 ring3_n load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL2_LOAD_1_0 ring3_p load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL2_LOAD_1_1 ring3_p load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL3_LOAD_0_0 ring4_n load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL3_LOAD_0_1 ring4_n load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL3_LOAD_1_0 ring4_p load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XCELL3_LOAD_1_1 ring4_p load_gate vdd vdd sg13_lv_pmos w=3.3u l=0.13u
XBUFFER_DIODE_0_0 buffer_left buffer_left vdd_buffer vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_DIODE_0_1 vdd_buffer buffer_left buffer_left vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_DIODE_1_0 buffer_right buffer_right vdd_buffer vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_DIODE_1_1 vdd_buffer buffer_right buffer_right vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_COPY_0_0 buffer_down_left buffer_left vdd_buffer vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_COPY_0_1 vdd_buffer buffer_left buffer_down_left vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_COPY_1_0 buffer_down_right buffer_right vdd_buffer vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_COPY_1_1 vdd_buffer buffer_right buffer_down_right vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_P_LEVEL_SOURCE_0_0 buffer_p_level buffer_left vdd_buffer vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_P_LEVEL_SOURCE_0_1 vdd_buffer buffer_left buffer_p_level vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_P_LEVEL_SOURCE_0_2 buffer_p_level buffer_left vdd_buffer vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_P_LEVEL_SOURCE_0_3 vdd_buffer buffer_left buffer_p_level vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_P_LEVEL_SOURCE_0_4 buffer_p_level buffer_left vdd_buffer vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_P_LEVEL_SOURCE_0_5 vdd_buffer buffer_left buffer_p_level vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_P_LEVEL_PARK_P_0_0 buffer_p_level enable vdd_buffer vdd sg13_lv_pmos w=0.5u l=0.13u
XBUFFER_P_FEEDBACK_P_0_0 buffer_p_level enable_b buffer_p_square vdd sg13_lv_pmos w=0.5u l=0.13u
XBUFFER_P_SQUARE_P_0_0 buffer_p_square buffer_p_level vdd_buffer vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_P_SQUARE_P_0_1 vdd_buffer buffer_p_level buffer_p_square vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_P_SHARP_P_0_0 buffer_p_sharp buffer_p_square vdd_buffer vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_P_SHARP_P_0_1 vdd_buffer buffer_p_square buffer_p_sharp vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_P_CLOCK_P_0_0 clk_p buffer_p_sharp vdd_buffer vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_P_OUT_MIDDLE_P_0_0 buffer_p_out_middle buffer_p_sharp vdd_buffer vdd sg13_lv_pmos w=1.5u l=0.13u
XBUFFER_P_OUT_MIDDLE_P_0_1 vdd_buffer buffer_p_sharp buffer_p_out_middle vdd sg13_lv_pmos w=1.5u l=0.13u
XBUFFER_P_OUT_LAST_P_0_0 out_p buffer_p_out_middle vdd_buffer vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_P_OUT_LAST_P_0_1 vdd_buffer buffer_p_out_middle out_p vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_P_OUT_LAST_P_0_2 out_p buffer_p_out_middle vdd_buffer vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_P_OUT_LAST_P_0_3 vdd_buffer buffer_p_out_middle out_p vdd sg13_lv_pmos w=2u l=0.13u
XCROSS_SQUARE_P_CROSS_P_0_0 buffer_n_square buffer_p_square vdd_buffer vdd sg13_lv_pmos w=0.3u l=0.13u
XCROSS_SQUARE_N_CROSS_P_0_0 buffer_p_square buffer_n_square vdd_buffer vdd sg13_lv_pmos w=0.3u l=0.13u
XCROSS_SHARP_P_CROSS_P_0_0 buffer_n_sharp buffer_p_sharp vdd_buffer vdd sg13_lv_pmos w=0.3u l=0.13u
XCROSS_SHARP_N_CROSS_P_0_0 buffer_p_sharp buffer_n_sharp vdd_buffer vdd sg13_lv_pmos w=0.3u l=0.13u
XBUFFER_N_LEVEL_SOURCE_0_0 buffer_n_level buffer_right vdd_buffer vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_N_LEVEL_SOURCE_0_1 vdd_buffer buffer_right buffer_n_level vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_N_LEVEL_SOURCE_0_2 buffer_n_level buffer_right vdd_buffer vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_N_LEVEL_SOURCE_0_3 vdd_buffer buffer_right buffer_n_level vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_N_LEVEL_SOURCE_0_4 buffer_n_level buffer_right vdd_buffer vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_N_LEVEL_SOURCE_0_5 vdd_buffer buffer_right buffer_n_level vdd sg13_lv_pmos w=1u l=0.13u
XBUFFER_N_FEEDBACK_P_0_0 buffer_n_level enable_b buffer_n_square vdd sg13_lv_pmos w=0.5u l=0.13u
XBUFFER_N_SQUARE_P_0_0 buffer_n_square buffer_n_level vdd_buffer vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_N_SQUARE_P_0_1 vdd_buffer buffer_n_level buffer_n_square vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_N_SHARP_P_0_0 buffer_n_sharp buffer_n_square vdd_buffer vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_N_SHARP_P_0_1 vdd_buffer buffer_n_square buffer_n_sharp vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_N_CLOCK_P_0_0 clk_n buffer_n_sharp vdd_buffer vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_N_OUT_MIDDLE_P_0_0 buffer_n_out_middle buffer_n_sharp vdd_buffer vdd sg13_lv_pmos w=1.5u l=0.13u
XBUFFER_N_OUT_MIDDLE_P_0_1 vdd_buffer buffer_n_sharp buffer_n_out_middle vdd sg13_lv_pmos w=1.5u l=0.13u
XBUFFER_N_OUT_LAST_P_0_0 out_n buffer_n_out_middle vdd_buffer vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_N_OUT_LAST_P_0_1 vdd_buffer buffer_n_out_middle out_n vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_N_OUT_LAST_P_0_2 out_n buffer_n_out_middle vdd_buffer vdd sg13_lv_pmos w=2u l=0.13u
XBUFFER_N_OUT_LAST_P_0_3 vdd_buffer buffer_n_out_middle out_n vdd sg13_lv_pmos w=2u l=0.13u
XR_BETA0 beta_source xr_beta_1 vss rppd w=0.5u l=4u
XR_BETA1 xr_beta_1 xr_beta_2 vss rppd w=0.5u l=4u
XR_BETA2 xr_beta_2 xr_beta_3 vss rppd w=0.5u l=4u
XR_BETA3 xr_beta_3 vss vss rppd w=0.5u l=4u
XR_CONTROL0 control_source xr_control_1 vss rppd w=0.5u l=4u
XR_CONTROL1 xr_control_1 xr_control_2 vss rppd w=0.5u l=4u
XR_CONTROL2 xr_control_2 xr_control_3 vss rppd w=0.5u l=4u
XR_CONTROL3 xr_control_3 xr_control_4 vss rppd w=0.5u l=4u
XR_CONTROL4 xr_control_4 xr_control_5 vss rppd w=0.5u l=4u
XR_CONTROL5 xr_control_5 xr_control_6 vss rppd w=0.5u l=4u
XR_CONTROL6 xr_control_6 xr_control_7 vss rppd w=0.5u l=4u
XR_CONTROL7 xr_control_7 xr_control_8 vss rppd w=0.5u l=4u
XR_CONTROL8 xr_control_8 xr_control_9 vss rppd w=0.5u l=4u
XR_CONTROL9 xr_control_9 xr_control_10 vss rppd w=0.5u l=4u
XR_CONTROL10 xr_control_10 xr_control_11 vss rppd w=0.5u l=4u
XR_CONTROL11 xr_control_11 xr_control_12 vss rppd w=0.5u l=4u
XR_CONTROL12 xr_control_12 xr_control_13 vss rppd w=0.5u l=4u
XR_CONTROL13 xr_control_13 xr_control_14 vss rppd w=0.5u l=4u
XR_CONTROL14 xr_control_14 xr_control_15 vss rppd w=0.5u l=4u
XR_CONTROL15 xr_control_15 limit vss rppd w=0.5u l=4u
XR_COMPENSATION0 compensation_top xr_compensation_1 vss rppd w=0.5u l=3.65u
XR_COMPENSATION1 xr_compensation_1 xr_compensation_2 vss rppd w=0.5u l=3.65u
XR_COMPENSATION2 xr_compensation_2 xr_compensation_3 vss rppd w=0.5u l=3.65u
XR_COMPENSATION3 xr_compensation_3 xr_compensation_4 vss rppd w=0.5u l=3.65u
XR_COMPENSATION4 xr_compensation_4 xr_compensation_5 vss rppd w=0.5u l=3.65u
XR_COMPENSATION5 xr_compensation_5 xr_compensation_6 vss rppd w=0.5u l=3.65u
XR_COMPENSATION6 xr_compensation_6 xr_compensation_7 vss rppd w=0.5u l=3.65u
XR_COMPENSATION7 xr_compensation_7 compensation_upper vss rppd w=0.5u l=3.65u
XR_THRESHOLD0 threshold_source xr_threshold_1 vss rppd w=0.5u l=4u
XR_THRESHOLD1 xr_threshold_1 xr_threshold_2 vss rppd w=0.5u l=4u
XR_THRESHOLD2 xr_threshold_2 xr_threshold_3 vss rppd w=0.5u l=4u
XR_THRESHOLD3 xr_threshold_3 xr_threshold_4 vss rppd w=0.5u l=4u
XR_THRESHOLD4 xr_threshold_4 xr_threshold_5 vss rppd w=0.5u l=4u
XR_THRESHOLD5 xr_threshold_5 xr_threshold_6 vss rppd w=0.5u l=4u
XR_THRESHOLD6 xr_threshold_6 xr_threshold_7 vss rppd w=0.5u l=4u
XR_THRESHOLD7 xr_threshold_7 xr_threshold_8 vss rppd w=0.5u l=4u
XR_THRESHOLD8 xr_threshold_8 xr_threshold_9 vss rppd w=0.5u l=4u
XR_THRESHOLD9 xr_threshold_9 xr_threshold_10 vss rppd w=0.5u l=4u
XR_THRESHOLD10 xr_threshold_10 xr_threshold_11 vss rppd w=0.5u l=4u
XR_THRESHOLD11 xr_threshold_11 xr_threshold_12 vss rppd w=0.5u l=4u
XR_THRESHOLD12 xr_threshold_12 xr_threshold_13 vss rppd w=0.5u l=4u
XR_THRESHOLD13 xr_threshold_13 xr_threshold_14 vss rppd w=0.5u l=4u
XR_THRESHOLD14 xr_threshold_14 xr_threshold_15 vss rppd w=0.5u l=4u
XR_THRESHOLD15 xr_threshold_15 xr_threshold_16 vss rppd w=0.5u l=4u
XR_THRESHOLD16 xr_threshold_16 xr_threshold_17 vss rppd w=0.5u l=4u
XR_THRESHOLD17 xr_threshold_17 xr_threshold_18 vss rppd w=0.5u l=4u
XR_THRESHOLD18 xr_threshold_18 xr_threshold_19 vss rppd w=0.5u l=4u
XR_THRESHOLD19 xr_threshold_19 vss vss rppd w=0.5u l=4u
XR_REFERENCE_TOP0 vdd xr_reference_top_1 vss rppd w=0.5u l=4u
XR_REFERENCE_TOP1 xr_reference_top_1 xr_reference_top_2 vss rppd w=0.5u l=4u
XR_REFERENCE_TOP2 xr_reference_top_2 xr_reference_top_3 vss rppd w=0.5u l=4u
XR_REFERENCE_TOP3 xr_reference_top_3 xr_reference_top_4 vss rppd w=0.5u l=4u
XR_REFERENCE_TOP4 xr_reference_top_4 xr_reference_top_5 vss rppd w=0.5u l=4u
XR_REFERENCE_TOP5 xr_reference_top_5 reference vss rppd w=0.5u l=4u
XR_REFERENCE_BOTTOM0 reference xr_reference_bottom_1 vss rppd w=0.5u l=3.5u
XR_REFERENCE_BOTTOM1 xr_reference_bottom_1 xr_reference_bottom_2 vss rppd w=0.5u l=3.5u
XR_REFERENCE_BOTTOM2 xr_reference_bottom_2 xr_reference_bottom_3 vss rppd w=0.5u l=3.5u
XR_REFERENCE_BOTTOM3 xr_reference_bottom_3 xr_reference_bottom_4 vss rppd w=0.5u l=3.5u
XR_REFERENCE_BOTTOM4 xr_reference_bottom_4 xr_reference_bottom_5 vss rppd w=0.5u l=3.5u
XR_REFERENCE_BOTTOM5 xr_reference_bottom_5 xr_reference_bottom_6 vss rppd w=0.5u l=3.5u
XR_REFERENCE_BOTTOM6 xr_reference_bottom_6 xr_reference_bottom_7 vss rppd w=0.5u l=3.5u
XR_REFERENCE_BOTTOM7 xr_reference_bottom_7 reference_switch vss rppd w=0.5u l=3.5u
.ends ring_vco
