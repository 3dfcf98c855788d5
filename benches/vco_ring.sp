* vco_ring.sp    ring frequency bench of the ring VCO
* ==============================================================================
* benches/vco_ring.py fills the marked fields and runs this deck once, with a
* transient from the operating point at each level of vctrl and a single kick
* into the first ring cell early in each.
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* A 10 Gohm shunt on every node lets ngspice find the operating point at ss,
* 1.14 V and -40 C, where it fails without one. It adds 0.1 nA a node.
.option rshunt=1e10

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vcore    vdd_core    0 {vdd}
Vbuffer  vdd_buffer  0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vbench   vdd_bench   0 {vdd}

* ------------------------------------------------------------------------------
* Control and enable
* ------------------------------------------------------------------------------
* The control script alters vctrl between runs. The VCO is enabled from the
* operating point on and the divider from early in each run.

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
