* vco_study.sp    schematic study bench of the ring VCO candidates
* ==============================================================================

.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerRES.lib @RES@
.lib @MODELS@/cornerCAP.lib @CAP@
.temp @TEMP@
.param vdd=@VDD@

.include @NETLIST@

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vcore   vdd_core   0 {vdd}
Vbuffer vdd_buffer 0 {vdd}

* ------------------------------------------------------------------------------
* Control and enable
* ------------------------------------------------------------------------------

Vctrl   vctrl  0 dc @CONTROL@
Venable enable 0 dc @ENABLE@

* ------------------------------------------------------------------------------
* VCO and loads
* ------------------------------------------------------------------------------
* Each clock output drives the divider's two clock gates and 2 fF.

@VCO@

Xclock_p_gate_a 0 clk_p 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1
Xclock_p_gate_b 0 clk_p 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1
Xclock_n_gate_a 0 clk_n 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1
Xclock_n_gate_b 0 clk_n 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1
Cclock_p clk_p 0 2f
Cclock_n clk_n 0 2f

Cout_p out_p 0 50f
Cout_n out_n 0 50f

* ------------------------------------------------------------------------------
* Kick
* ------------------------------------------------------------------------------
* A short differential charge into the first ring cell sets off a ring that
* sits at its balanced operating point.

@KICK@

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
@RUN@
.endc

.end
