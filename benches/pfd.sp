* pfd.sp    phase, frequency and supply bench of the phase detector
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The phase detector has a supply of its own, so that vpfd carries its current
* alone.

Vpfd   vdd_pfd   0 {vdd}
Vbench vdd_bench 0 {vdd}

* ------------------------------------------------------------------------------
* Reference, divider and enable
* ------------------------------------------------------------------------------
* Each ideal source passes two inverters, so that the phase detector sees the
* edges of real gates. Both chains are identical and carry identical loads,
* which keeps the sources' phase error at ref and div.

Vsource_ref source_ref 0 @SOURCE_REF@
Vsource_div source_div 0 @SOURCE_DIV@

Xfirst_ref_pmos  middle_ref source_ref vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u
Xfirst_ref_nmos  middle_ref source_ref 0         0         sg13_lv_nmos w=1u l=0.13u
Xsecond_ref_pmos ref        middle_ref vdd_bench vdd_bench sg13_lv_pmos w=4u l=0.13u
Xsecond_ref_nmos ref        middle_ref 0         0         sg13_lv_nmos w=2u l=0.13u

Xfirst_div_pmos  middle_div source_div vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u
Xfirst_div_nmos  middle_div source_div 0         0         sg13_lv_nmos w=1u l=0.13u
Xsecond_div_pmos div        middle_div vdd_bench vdd_bench sg13_lv_pmos w=4u l=0.13u
Xsecond_div_nmos div        middle_div 0         0         sg13_lv_nmos w=2u l=0.13u

Venable enable 0 @ENABLE@

* ------------------------------------------------------------------------------
* Phase detector and the charge pump's switches
* ------------------------------------------------------------------------------

@PFD@

Cup  up  0 @LOAD@
Cupb upb 0 @LOAD@
Cdn  dn  0 @LOAD@
Cdnb dnb 0 @LOAD@

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
@RUN@
.endc

.end
