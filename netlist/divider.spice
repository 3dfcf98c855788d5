* written by pllgen netlist designs/lo_pll.toml
.subckt divider clk_p clk_n enable div vdd vss
XS1M_CLOCK_0_0 s1m_t clk_p s1m_a vss sg13_lv_nmos w=1.4u l=0.13u
XS1M_CLOCK_1_0 s1m_b clk_n s1m_t vss sg13_lv_nmos w=1.4u l=0.13u
XS1M_TAIL_0_0 s1m_t bias vss vss sg13_lv_nmos w=1.1u l=0.15u
XS1M_TAIL_0_1 s1m_t bias vss vss sg13_lv_nmos w=1.1u l=0.15u
XS1M_LATCH_0_0 s1m_b s1m_n s1m_p vss sg13_lv_nmos w=0.8u l=0.13u
XS1M_LATCH_1_0 s1m_n s1m_p s1m_b vss sg13_lv_nmos w=0.8u l=0.13u
XS1M_SENSE_0_0 s1m_a s1s_n s1m_n vss sg13_lv_nmos w=1.2u l=0.13u
XS1M_SENSE_1_0 s1m_p s1s_p s1m_a vss sg13_lv_nmos w=1.2u l=0.13u
XS1S_SENSE_0_0 s1s_a s1m_n s1s_p vss sg13_lv_nmos w=1.2u l=0.13u
XS1S_SENSE_1_0 s1s_n s1m_p s1s_a vss sg13_lv_nmos w=1.2u l=0.13u
XS1S_LATCH_0_0 s1s_b s1s_p s1s_n vss sg13_lv_nmos w=0.8u l=0.13u
XS1S_LATCH_1_0 s1s_p s1s_n s1s_b vss sg13_lv_nmos w=0.8u l=0.13u
XS1_CONVERTER_PAIR_0_0 s1_ct s1s_n s1_cm vss sg13_lv_nmos w=1.45u l=0.13u
XS1_CONVERTER_PAIR_1_0 s1_co s1s_p s1_ct vss sg13_lv_nmos w=1.45u l=0.13u
XS1_CONVERTER_TAIL_0_0 s1_ct bias vss vss sg13_lv_nmos w=1.55u l=0.15u
XS1_CONVERTER_TAIL_0_1 s1_ct bias vss vss sg13_lv_nmos w=1.55u l=0.15u
XS1_DRIVER_N_0_0 s1_q s1_co vss vss sg13_lv_nmos w=1.9u l=0.13u
XS1S_CLOCK_0_0 s1s_t clk_n s1s_a vss sg13_lv_nmos w=1.4u l=0.13u
XS1S_CLOCK_1_0 s1s_b clk_p s1s_t vss sg13_lv_nmos w=1.4u l=0.13u
XS1S_TAIL_0_0 s1s_t bias vss vss sg13_lv_nmos w=1.1u l=0.15u
XS1S_TAIL_0_1 s1s_t bias vss vss sg13_lv_nmos w=1.1u l=0.15u
XS1_DIODE_0_0 bias bias vss vss sg13_lv_nmos w=0.3u l=0.15u
XS1_BIAS_OFF_0_0 bias enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XENABLE_N_0_0 enb enable vss vss sg13_lv_nmos w=0.3u l=0.13u
XS2_DATA_N_0_0 s2_x s2_qb vss vss sg13_lv_nmos w=0.9u l=0.13u
XS2_EVALUATE_N_0_0 s2_y s2_x s2_nb vss sg13_lv_nmos w=0.9u l=0.13u
XS2_EVALUATE_CLOCK_N_0_0 s2_nb s1_q vss vss sg13_lv_nmos w=0.9u l=0.13u
XS2_OUTPUT_CLOCK_N_0_0 s2_qb s1_q s2_nc vss sg13_lv_nmos w=0.9u l=0.13u
XS2_OUTPUT_N_0_0 s2_nc s2_y vss vss sg13_lv_nmos w=0.9u l=0.13u
XS2_INVERTER_N_0_0 s2_q s2_qb vss vss sg13_lv_nmos w=0.6u l=0.13u
XS3_DATA_N_0_0 s3_x s3_qb vss vss sg13_lv_nmos w=0.9u l=0.13u
XS3_EVALUATE_N_0_0 s3_y s3_x s3_nb vss sg13_lv_nmos w=0.9u l=0.13u
XS3_EVALUATE_CLOCK_N_0_0 s3_nb s2_q vss vss sg13_lv_nmos w=0.9u l=0.13u
XS3_OUTPUT_CLOCK_N_0_0 s3_qb s2_q s3_nc vss sg13_lv_nmos w=0.9u l=0.13u
XS3_OUTPUT_N_0_0 s3_nc s3_y vss vss sg13_lv_nmos w=0.9u l=0.13u
XS3_INVERTER_N_0_0 s3_q s3_qb vss vss sg13_lv_nmos w=0.6u l=0.13u
XS4_DATA_N_0_0 s4_x s4_qb vss vss sg13_lv_nmos w=0.9u l=0.13u
XS4_EVALUATE_N_0_0 s4_y s4_x s4_nb vss sg13_lv_nmos w=0.9u l=0.13u
XS4_EVALUATE_CLOCK_N_0_0 s4_nb s3_q vss vss sg13_lv_nmos w=0.9u l=0.13u
XS4_OUTPUT_CLOCK_N_0_0 s4_qb s3_q s4_nc vss sg13_lv_nmos w=0.9u l=0.13u
XS4_OUTPUT_N_0_0 s4_nc s4_y vss vss sg13_lv_nmos w=0.9u l=0.13u
XS4_INVERTER_N_0_0 s4_q s4_qb vss vss sg13_lv_nmos w=0.6u l=0.13u
XS5_DATA_N_0_0 s5_x s5_qb vss vss sg13_lv_nmos w=0.9u l=0.13u
XS5_EVALUATE_N_0_0 s5_y s5_x s5_nb vss sg13_lv_nmos w=0.9u l=0.13u
XS5_EVALUATE_CLOCK_N_0_0 s5_nb s4_q vss vss sg13_lv_nmos w=0.9u l=0.13u
XS5_OUTPUT_CLOCK_N_0_0 s5_qb s4_q s5_nc vss sg13_lv_nmos w=0.9u l=0.13u
XS5_OUTPUT_N_0_0 s5_nc s5_y vss vss sg13_lv_nmos w=0.9u l=0.13u
XS5_INVERTER_N_0_0 div s5_qb vss vss sg13_lv_nmos w=0.6u l=0.13u
XS1M_LOAD_0_0 s1m_p vss vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XS1M_LOAD_1_0 s1m_n vss vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XS1S_LOAD_0_0 s1s_n vss vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XS1S_LOAD_1_0 s1s_p vss vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XS1_CONVERTER_LOAD_0_0 s1_cm enb vdd vdd sg13_lv_pmos w=0.4u l=0.14u
XS1_CONVERTER_OUTPUT_0_0 s1_co s1_cm vdd vdd sg13_lv_pmos w=2u l=0.13u
XS1_CONVERTER_HOLD_0_0 s1_co enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS1_DRIVER_P_0_0 s1_q s1_co vdd vdd sg13_lv_pmos w=1.8u l=0.13u
XS1_REFERENCE_0_0 bias enb vdd vdd sg13_lv_pmos w=0.3u l=0.35u
XENABLE_P_0_0 enb enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XS2_DATA_P_0_0 s2_na s2_qb vdd vdd sg13_lv_pmos w=2u l=0.13u
XS2_CLOCK_P_0_0 s2_x s1_q s2_na vdd sg13_lv_pmos w=2u l=0.13u
XS2_PRECHARGE_P_0_0 s2_y s1_q vdd vdd sg13_lv_pmos w=2u l=0.13u
XS2_OUTPUT_P_0_0 s2_qb s2_y vdd vdd sg13_lv_pmos w=2u l=0.13u
XS2_HOLD_P_0_0 s2_qb enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS2_INVERTER_P_0_0 s2_q s2_qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XS3_DATA_P_0_0 s3_na s3_qb vdd vdd sg13_lv_pmos w=2u l=0.13u
XS3_CLOCK_P_0_0 s3_x s2_q s3_na vdd sg13_lv_pmos w=2u l=0.13u
XS3_PRECHARGE_P_0_0 s3_y s2_q vdd vdd sg13_lv_pmos w=2u l=0.13u
XS3_OUTPUT_P_0_0 s3_qb s3_y vdd vdd sg13_lv_pmos w=2u l=0.13u
XS3_HOLD_P_0_0 s3_qb enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS3_INVERTER_P_0_0 s3_q s3_qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XS4_DATA_P_0_0 s4_na s4_qb vdd vdd sg13_lv_pmos w=2u l=0.13u
XS4_CLOCK_P_0_0 s4_x s3_q s4_na vdd sg13_lv_pmos w=2u l=0.13u
XS4_PRECHARGE_P_0_0 s4_y s3_q vdd vdd sg13_lv_pmos w=2u l=0.13u
XS4_OUTPUT_P_0_0 s4_qb s4_y vdd vdd sg13_lv_pmos w=2u l=0.13u
XS4_HOLD_P_0_0 s4_qb enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS4_INVERTER_P_0_0 s4_q s4_qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XS5_DATA_P_0_0 s5_na s5_qb vdd vdd sg13_lv_pmos w=2u l=0.13u
XS5_CLOCK_P_0_0 s5_x s4_q s5_na vdd sg13_lv_pmos w=2u l=0.13u
XS5_PRECHARGE_P_0_0 s5_y s4_q vdd vdd sg13_lv_pmos w=2u l=0.13u
XS5_OUTPUT_P_0_0 s5_qb s5_y vdd vdd sg13_lv_pmos w=2u l=0.13u
XS5_HOLD_P_0_0 s5_qb enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS5_INVERTER_P_0_0 div s5_qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
.ends divider
