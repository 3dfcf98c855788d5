* vco.sp    tuning, divider and supply bench of the ring VCO
* ==============================================================================
* benches/vco.py fills the marked fields and runs this deck twice: a staircase
* of vctrl from 0.3 V that stops at its first oscillating step and goes on
* through the fixed points, then the steps either side of 3.5 GHz. It also
* runs an operating point with enable low. benches/vco_ring.py runs it once,
* with a transient from the operating point at each of its levels of vctrl.
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* Options that the driver adds, if any
@OPTIONS@

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The ring with its converter and replica, the buffers and the divider each
* have a source of their own, so that each carries one block's current.

Vcore    vdd_core    0 {vdd}
Vbuffer  vdd_buffer  0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vbench   vdd_bench   0 {vdd}

* ------------------------------------------------------------------------------
* Control and enable
* ------------------------------------------------------------------------------
* The control script alters vctrl between holds or runs. The VCO is enabled
* from the operating point on and the divider from early in each run.

Vctrl            vctrl          0 dc @START@
Venable          enable         0 @ENABLE@
Venable_divider  enable_divider 0 @DIVIDER_ENABLE@

* ------------------------------------------------------------------------------
* VCO, divider and loads
* ------------------------------------------------------------------------------

@VCO@
@DIVIDER@

Cout_p out_p 0 @LOAD@
Cout_n out_n 0 @LOAD@

Xload_pmos load div vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u
Xload_nmos load div 0         0         sg13_lv_nmos w=1u l=0.13u

* ------------------------------------------------------------------------------
* Kick
* ------------------------------------------------------------------------------
* A short differential charge into the first ring cell early in every hold or
* run, so that a ring at its balanced operating point is set off.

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
