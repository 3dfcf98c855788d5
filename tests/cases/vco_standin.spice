* vco_standin.spice    behavioural stand-in for the ring VCO bench's tests
* ==============================================================================
* A phase integrator whose frequency is 2.6 GHz + 2.5 GHz/V x (vctrl - 0.35 V)
* above 0.345 V and zero below. The outputs are near-square waves of its phase
* on vdd_buffer. vdd draws 1.2 mA and vdd_buffer 0.6 mA through resistors.
* ring1_p and ring1_n carry a sine of the same phase, 0.4 V peak to peak
* between them, and take the benches' kick.

.subckt ring_vco vctrl enable clk_p clk_n out_p out_n vdd vdd_buffer vss
Bfreq   freq    vss V = v(enable) > 0.6 && v(vctrl) > 0.345 ? 2.6e9 + 2.5e9*(v(vctrl)-0.35) : 0
Bphase  vss     phase I = time > 0 ? v(freq) : 0
Cphase  phase   vss 1
Rphase  phase   vss 1e15
Bout_p  out_p   vss V = v(vdd_buffer)*(0.5+0.5*tanh(8*sin(6.283185307*v(phase))))
Bout_n  out_n   vss V = v(vdd_buffer)*(0.5-0.5*tanh(8*sin(6.283185307*v(phase))))
Bclk_p  clk_p   vss V = v(vdd_buffer)*(0.5+0.5*tanh(8*sin(6.283185307*v(phase))))
Bclk_n  clk_n   vss V = v(vdd_buffer)*(0.5-0.5*tanh(8*sin(6.283185307*v(phase))))
Rcore   vdd        vss 1k
Rbuffer vdd_buffer vss 2k
Bring_p ring1_p vss V = 0.9 + 0.2*sin(6.283185307*v(phase))
Bring_n ring1_n vss V = 0.9 - 0.2*sin(6.283185307*v(phase))
.ends
