* written by pllgen netlist designs/lo_pll.toml
.subckt pfd ref div enable ref_pfd div_pfd up upb dn dnb vdd vss
XR_G_NAND_N_0_0 r_g_s ref r_g vss sg13_lv_nmos w=1u l=0.13u
XR_G_NAND_N_1_0 r_g_s enable vss vss sg13_lv_nmos w=1u l=0.13u
XREF_PFD_INVERTER_N_0_0 ref_pfd r_g vss vss sg13_lv_nmos w=1u l=0.13u
XR_M_NAND_N_0_0 r_m_s ref_pfd r_m vss sg13_lv_nmos w=0.6u l=0.13u
XR_M_NAND_N_1_0 r_m_s r_mb vss vss sg13_lv_nmos w=0.6u l=0.13u
XR_MB_NAND_N_0_0 r_mb_s reset_b r_mb vss sg13_lv_nmos w=0.6u l=0.13u
XR_MB_NAND_N_1_0 r_mb_s r_m vss vss sg13_lv_nmos w=0.6u l=0.13u
XR_SB_NAND_N_0_0 r_sb_s ref_pfd r_sb vss sg13_lv_nmos w=0.6u l=0.13u
XR_SB_NAND_N_1_0 r_sb_s r_m vss vss sg13_lv_nmos w=0.6u l=0.13u
XR_Q_LATCH_N_0_0 r_q_s r_sb r_q vss sg13_lv_nmos w=0.8u l=0.13u
XR_Q_LATCH_N_1_0 r_q_s r_qb vss vss sg13_lv_nmos w=0.8u l=0.13u
XR_QB_LATCH_N_0_0 r_qb_s reset_b r_qb vss sg13_lv_nmos w=0.8u l=0.13u
XR_QB_LATCH_N_1_0 r_qb_s r_q vss vss sg13_lv_nmos w=0.8u l=0.13u
XUP_DRIVER_N_0_0 up r_qb vss vss sg13_lv_nmos w=1u l=0.13u
XUPB_INVERTER_N_0_0 upb up vss vss sg13_lv_nmos w=0.5u l=0.13u
XENB_ENABLE_N_0_0 enb enable vss vss sg13_lv_nmos w=0.3u l=0.13u
XDELAY2_DELAY_N_0_0 delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDELAY1_DELAY_N_0_0 delay1 both_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XBOTH_B_NAND_N_0_0 both_b_s up both_b vss sg13_lv_nmos w=1.2u l=0.13u
XBOTH_B_NAND_N_1_0 both_b_s dn vss vss sg13_lv_nmos w=1.2u l=0.13u
XBOTH_B_NAND_N_2_0 both_b_t up vss vss sg13_lv_nmos w=1.2u l=0.13u
XBOTH_B_NAND_N_3_0 both_b dn both_b_t vss sg13_lv_nmos w=1.2u l=0.13u
XDELAY3_DELAY_N_0_0 delay3 delay2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XRESET_B_NOR_N_0_0 reset_b delay3 vss vss sg13_lv_nmos w=2u l=0.13u
XRESET_B_NOR_N_1_0 reset_b enb vss vss sg13_lv_nmos w=2u l=0.13u
XDNB_INVERTER_N_0_0 dnb dn vss vss sg13_lv_nmos w=0.5u l=0.13u
XDN_DRIVER_N_0_0 dn d_qb vss vss sg13_lv_nmos w=1u l=0.13u
XD_QB_LATCH_N_0_0 d_qb_s d_q vss vss sg13_lv_nmos w=0.8u l=0.13u
XD_QB_LATCH_N_1_0 d_qb reset_b d_qb_s vss sg13_lv_nmos w=0.8u l=0.13u
XD_Q_LATCH_N_0_0 d_q_s d_qb vss vss sg13_lv_nmos w=0.8u l=0.13u
XD_Q_LATCH_N_1_0 d_q d_sb d_q_s vss sg13_lv_nmos w=0.8u l=0.13u
XD_SB_NAND_N_0_0 d_sb_s d_m vss vss sg13_lv_nmos w=0.6u l=0.13u
XD_SB_NAND_N_1_0 d_sb div_pfd d_sb_s vss sg13_lv_nmos w=0.6u l=0.13u
XD_MB_NAND_N_0_0 d_mb_s d_m vss vss sg13_lv_nmos w=0.6u l=0.13u
XD_MB_NAND_N_1_0 d_mb reset_b d_mb_s vss sg13_lv_nmos w=0.6u l=0.13u
XD_M_NAND_N_0_0 d_m_s d_mb vss vss sg13_lv_nmos w=0.6u l=0.13u
XD_M_NAND_N_1_0 d_m div_pfd d_m_s vss sg13_lv_nmos w=0.6u l=0.13u
XDIV_PFD_INVERTER_N_0_0 div_pfd d_g vss vss sg13_lv_nmos w=1u l=0.13u
XD_G_NAND_N_0_0 d_g_s enable vss vss sg13_lv_nmos w=1u l=0.13u
XD_G_NAND_N_1_0 d_g div d_g_s vss sg13_lv_nmos w=1u l=0.13u
XR_G_NAND_P_0_0 r_g ref vdd vdd sg13_lv_pmos w=1u l=0.13u
XR_G_NAND_P_1_0 r_g enable vdd vdd sg13_lv_pmos w=1u l=0.13u
XREF_PFD_INVERTER_P_0_0 ref_pfd r_g vdd vdd sg13_lv_pmos w=2u l=0.13u
XR_M_NAND_P_0_0 r_m ref_pfd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XR_M_NAND_P_1_0 r_m r_mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XR_MB_NAND_P_0_0 r_mb reset_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XR_MB_NAND_P_1_0 r_mb r_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XR_SB_NAND_P_0_0 r_sb ref_pfd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XR_SB_NAND_P_1_0 r_sb r_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XR_Q_LATCH_P_0_0 r_q r_sb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XR_Q_LATCH_P_1_0 r_q r_qb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XR_QB_LATCH_P_0_0 r_qb reset_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XR_QB_LATCH_P_1_0 r_qb r_q vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XUP_DRIVER_P_0_0 up r_qb vdd vdd sg13_lv_pmos w=2u l=0.13u
XUPB_INVERTER_P_0_0 upb up vdd vdd sg13_lv_pmos w=1u l=0.13u
XENB_ENABLE_P_0_0 enb enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XDELAY2_DELAY_P_0_0 delay2 delay1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XDELAY1_DELAY_P_0_0 delay1 both_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XBOTH_B_NAND_P_0_0 both_b up vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XBOTH_B_NAND_P_1_0 both_b dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XDELAY3_DELAY_P_0_0 delay3 delay2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XRESET_B_NOR_P_0_0 reset_b_s enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XRESET_B_NOR_P_1_0 reset_b delay3 reset_b_s vdd sg13_lv_pmos w=2u l=0.13u
XDNB_INVERTER_P_0_0 dnb dn vdd vdd sg13_lv_pmos w=1u l=0.13u
XDN_DRIVER_P_0_0 dn d_qb vdd vdd sg13_lv_pmos w=2u l=0.13u
XD_QB_LATCH_P_0_0 d_qb d_q vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XD_QB_LATCH_P_1_0 d_qb reset_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XD_Q_LATCH_P_0_0 d_q d_qb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XD_Q_LATCH_P_1_0 d_q d_sb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XD_SB_NAND_P_0_0 d_sb d_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XD_SB_NAND_P_1_0 d_sb div_pfd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XD_MB_NAND_P_0_0 d_mb d_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XD_MB_NAND_P_1_0 d_mb reset_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XD_M_NAND_P_0_0 d_m d_mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XD_M_NAND_P_1_0 d_m div_pfd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XDIV_PFD_INVERTER_P_0_0 div_pfd d_g vdd vdd sg13_lv_pmos w=2u l=0.13u
XD_G_NAND_P_0_0 d_g enable vdd vdd sg13_lv_pmos w=1u l=0.13u
XD_G_NAND_P_1_0 d_g div vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pfd
