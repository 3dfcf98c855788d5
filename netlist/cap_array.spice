* written by pllgen netlist designs/lo_pll.toml
.subckt cap_array c1 c2 vss
XD0 vss vss cap_cmim w=12u l=12u
XD1 vss vss cap_cmim w=12u l=12u
XD2 vss vss cap_cmim w=12u l=12u
XD3 vss vss cap_cmim w=12u l=12u
XD4 vss vss cap_cmim w=12u l=12u
XD5 vss vss cap_cmim w=12u l=12u
XD6 vss vss cap_cmim w=12u l=12u
XD7 vss vss cap_cmim w=12u l=12u
XD8 vss vss cap_cmim w=12u l=12u
XD9 vss vss cap_cmim w=12u l=12u
XCC1_0 c1 vss cap_cmim w=12u l=12u
XCC1_1 c1 vss cap_cmim w=12u l=12u
XCC1_2 c1 vss cap_cmim w=12u l=12u
XCC1_3 c1 vss cap_cmim w=12u l=12u
XCC1_4 c1 vss cap_cmim w=12u l=12u
XCC1_5 c1 vss cap_cmim w=12u l=12u
XCC1_6 c1 vss cap_cmim w=12u l=12u
XD10 vss vss cap_cmim w=12u l=12u
XD11 vss vss cap_cmim w=12u l=12u
XCC1_7 c1 vss cap_cmim w=12u l=12u
XCC1_8 c1 vss cap_cmim w=12u l=12u
XCC1_9 c1 vss cap_cmim w=12u l=12u
XCC1_10 c1 vss cap_cmim w=12u l=12u
XCC1_11 c1 vss cap_cmim w=12u l=12u
XCC1_12 c1 vss cap_cmim w=12u l=12u
XCC1_13 c1 vss cap_cmim w=12u l=12u
XD12 vss vss cap_cmim w=12u l=12u
XD13 vss vss cap_cmim w=12u l=12u
XCC1_14 c1 vss cap_cmim w=12u l=12u
XCC1_15 c1 vss cap_cmim w=12u l=12u
XCC1_16 c1 vss cap_cmim w=12u l=12u
XCC2_0 c2 vss cap_cmim w=12u l=12u
XCC1_17 c1 vss cap_cmim w=12u l=12u
XCC1_18 c1 vss cap_cmim w=12u l=12u
XCC1_19 c1 vss cap_cmim w=12u l=12u
XD14 vss vss cap_cmim w=12u l=12u
XD15 vss vss cap_cmim w=12u l=12u
XCC1_20 c1 vss cap_cmim w=12u l=12u
XCC1_21 c1 vss cap_cmim w=12u l=12u
XCC1_22 c1 vss cap_cmim w=12u l=12u
XCC2_1 c2 vss cap_cmim w=12u l=12u
XCC1_23 c1 vss cap_cmim w=12u l=12u
XCC1_24 c1 vss cap_cmim w=12u l=12u
XCC1_25 c1 vss cap_cmim w=12u l=12u
XD16 vss vss cap_cmim w=12u l=12u
XD17 vss vss cap_cmim w=12u l=12u
XCC1_26 c1 vss cap_cmim w=12u l=12u
XCC1_27 c1 vss cap_cmim w=12u l=12u
XCC1_28 c1 vss cap_cmim w=12u l=12u
XCC2_2 c2 vss cap_cmim w=12u l=12u
XCC1_29 c1 vss cap_cmim w=12u l=12u
XCC1_30 c1 vss cap_cmim w=12u l=12u
XCC1_31 c1 vss cap_cmim w=12u l=12u
XD18 vss vss cap_cmim w=12u l=12u
XD19 vss vss cap_cmim w=12u l=12u
XCC1_32 c1 vss cap_cmim w=12u l=12u
XCC1_33 c1 vss cap_cmim w=12u l=12u
XCC1_34 c1 vss cap_cmim w=12u l=12u
XCC1_35 c1 vss cap_cmim w=12u l=12u
XCC1_36 c1 vss cap_cmim w=12u l=12u
XCC1_37 c1 vss cap_cmim w=12u l=12u
XCC1_38 c1 vss cap_cmim w=12u l=12u
XD20 vss vss cap_cmim w=12u l=12u
XD21 vss vss cap_cmim w=12u l=12u
XCC1_39 c1 vss cap_cmim w=12u l=12u
XCC1_40 c1 vss cap_cmim w=12u l=12u
XCC1_41 c1 vss cap_cmim w=12u l=12u
XCC1_42 c1 vss cap_cmim w=12u l=12u
XCC1_43 c1 vss cap_cmim w=12u l=12u
XCC1_44 c1 vss cap_cmim w=12u l=12u
XCC1_45 c1 vss cap_cmim w=12u l=12u
XD22 vss vss cap_cmim w=12u l=12u
XD23 vss vss cap_cmim w=12u l=12u
XD24 vss vss cap_cmim w=12u l=12u
XD25 vss vss cap_cmim w=12u l=12u
XD26 vss vss cap_cmim w=12u l=12u
XD27 vss vss cap_cmim w=12u l=12u
XD28 vss vss cap_cmim w=12u l=12u
XD29 vss vss cap_cmim w=12u l=12u
XD30 vss vss cap_cmim w=12u l=12u
XD31 vss vss cap_cmim w=12u l=12u
.ends cap_array
