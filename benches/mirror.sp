* mirror.sp    ratio bench of a charge-pump current mirror array
* ==============================================================================
* benches/mirror.py fills the marked fields and runs this deck once nominal and
* once for each mismatch seed. The first member of the array is diode-connected
* and fed iref, and every other member's drain is held at the gate's voltage,
* so that the ratio shows matching alone. The input current is then raised by
* a step, so that gm / Id of the input follows from the move of the gate.
* ==============================================================================

.include @HEADER@
.include @NETLIST@

.param iref = @IREF@

Vsupply vdd 0 {vdd}
@DUT@

.control
op
@PRINT@
let vgate = v(gate)
echo "vgate_low = $&vgate"
alterparam iref = @IREF_STEPPED@
reset
op
let vgate = v(gate)
echo "vgate_high = $&vgate"
.endc

.end
