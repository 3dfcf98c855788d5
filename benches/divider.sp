* divider.sp    division and supply bench of the divider cell
* ==============================================================================
* benches/divider.py fills the marked fields and runs this deck as a transient
* at each input frequency that it tries, and as an operating point with the
* clock parked at each level. The driver gives the two ideal clock sources and
* the enable source, and the run's own lines. The divider has its own supply,
* so that vdivider carries its current alone.
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdivider vdd_divider 0 {vdd}
Vbench   vdd_bench   0 {vdd}

* ------------------------------------------------------------------------------
* Clock and enable
* ------------------------------------------------------------------------------
* Each ideal source passes the same two inverters, so that the divider sees
* the edges of real gates on both clock inputs. The second is sized to swing
* the clock inputs rail to rail up to the top of the search at ss_hot.

Vsource_p source_p 0 @SOURCE_P@
Vsource_n source_n 0 @SOURCE_N@

Xfirst_p_pmos  middle_p source_p vdd_bench vdd_bench sg13_lv_pmos w=3u l=0.13u
Xfirst_p_nmos  middle_p source_p 0         0         sg13_lv_nmos w=1.5u l=0.13u
Xsecond_p_pmos clk_p    middle_p vdd_bench vdd_bench sg13_lv_pmos w=9u l=0.13u
Xsecond_p_nmos clk_p    middle_p 0         0         sg13_lv_nmos w=4.5u l=0.13u

Xfirst_n_pmos  middle_n source_n vdd_bench vdd_bench sg13_lv_pmos w=3u l=0.13u
Xfirst_n_nmos  middle_n source_n 0         0         sg13_lv_nmos w=1.5u l=0.13u
Xsecond_n_pmos clk_n    middle_n vdd_bench vdd_bench sg13_lv_pmos w=9u l=0.13u
Xsecond_n_nmos clk_n    middle_n 0         0         sg13_lv_nmos w=4.5u l=0.13u

Venable enable 0 @ENABLE@

* ------------------------------------------------------------------------------
* Divider and its load
* ------------------------------------------------------------------------------
* div drives one inverter, as the phase detector's enable gate will.

@DIVIDER@

Xload_pmos load div vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u
Xload_nmos load div 0         0         sg13_lv_nmos w=1u l=0.13u

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save v(clk_p) v(div) i(vdivider)
@RUN@
.endc

.end
