# LO PLL and pllgen

## 1. Design

The LO PLL is an integer-N charge-pump PLL on IHP SG13G2. It multiplies a
109.375 MHz reference by 32 and delivers 3.5 GHz to the frequency multiplier of
a 28 GHz zero-IF receiver. It is built from a phase detector, a charge pump, a
passive loop filter (cap_cmim and rppd), a differential ring VCO and a divider,
all on sg13_lv_nmos and sg13_lv_pmos at 1.2 V.

pllgen is the Rust command-line tool that sizes the loop, writes the SPICE
netlist of every block and draws every layout. It tiles unit cap_cmim cells and
unit current mirrors into common-centroid arrays with dummies, and writes GDS
through gds21 and LEF through lef21. Process data lives in technology files
under tech/, and the design in designs/lo_pll.toml.

At present pllgen sizes the loop for the least drawn area on target corner
factors, writes the sized file designs/lo_pll.sized.toml, and draws the loop
filter's cap array (cell cap_array) and the charge pump's two current-mirror
arrays (cells nmos_mirror_array and pmos_mirror_array) from it. It also draws
the divider (cell divider), the phase detector with its enable gates (cell pfd)
and the ring VCO (cell ring_vco) from the design file. A behavioural loop in
ngspice agrees with the sizing's prediction of the bandwidth and the phase
margin. Every other cell, bench and fault is listed as an open item in
signoff/pending, and so is every specification row that is not met yet.

## 2. Commands

The two commands below build and check the project. `make check` is the test
command that CI calls.

| Command | What it does |
|---|---|
| `make` | builds pllgen, sizes the loop afresh into build/sized/ and writes every view under build/ (build/netlist, build/gds, build/lef) |
| `make check` | runs `cargo test`, rebuilds the views and runs `signoff run signoff/lo_pll.toml` |
| `make size` | sizes the loop into the committed designs/lo_pll.sized.toml, after a change of the design file |
| `make update-views` | copies fresh netlists and LEF over the committed netlist/ and lef/, after a design change |

pllgen itself has the commands below. Each writes nothing when it fails, and
each generated text file names the command that wrote it in its first line.
After the files, netlist, layout and array print every array member's
centroid, in unit pitches from the array centre.

| Command | Output |
|---|---|
| `pllgen size designs/lo_pll.toml` | the sizing report on standard output, and designs/lo_pll.sized.toml (`--sized FILE` writes it elsewhere) |
| `pllgen netlist designs/lo_pll.toml` | build/netlist/CELL.spice for cap_array, nmos_mirror_array and pmos_mirror_array, with the counts of the sized file, and for divider, pfd and ring_vco |
| `pllgen layout designs/lo_pll.toml` | build/gds/CELL.gds and build/lef/CELL.lef for the same cells |
| `pllgen rows SPEC` | a standalone row cell of MOS strips with its SPICE, GDS and LEF (see tests/cases/rows_inverter.toml) |
| `pllgen array SPEC` | a standalone array of caps or MOS units with its SPICE, GDS and LEF (see tests/cases/array_three_members.toml and tests/cases/mirror_unequal.toml) |
| `pllgen loop SPEC` | unity-gain frequency and phase margin of a given loop, three ways (see tests/cases/loop_review.toml) |
| `pllgen fit EDGES --ratio B` | bandwidth and sampled phase margin fitted to a reference-step response |
| `pllgen lock EDGES [--from T]` | lock time from reference and divider edges |

netlist, layout and array take `--out DIR` in place of build/. netlist and
layout read the sized file beside the design and never size again, so a
patched sized file is built as it stands.

## 3. Tools

The project needs the tools below on PATH.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, LEF, rebuilt views, specification) |
| cargo and rustc 1.95 | pllgen |
| IHP SG13G2 kit under $PDK_ROOT | layers, rules and models |
| Magic, netgen, KLayout, ngspice | called by `signoff` |
| python3 (3.11 or later) | the drivers of the benches, benches/*.py |

Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, which is the state of
the project while blocks are still missing.

The PLL runs from 1.14 to 1.26 V at -40 to 85 C. The specification's seven
corners are listed in the table below. The first five pair each MOS corner
with the temperature that offsets it, and ss_cold and ff_hot cross supply and
temperature the other way.

| Corner | MOS | VDD (V) | Temperature (C) | rppd and cap_cmim |
|---|---|---|---|---|
| tt | tt | 1.20 | 27 | typical |
| ss_hot | ss | 1.14 | 85 | wcs |
| ff_cold | ff | 1.26 | -40 | bcs |
| sf | sf | 1.20 | 27 | typical |
| fs | fs | 1.20 | 27 | typical |
| ss_cold | ss | 1.14 | -40 | wcs |
| ff_hot | ff | 1.26 | 85 | bcs |

A row with no corners of its own holds at all seven, so vco_low and vco_high
hold at ss_cold and ff_hot too. The rows that name corners (phase_margin,
cp_mismatch, power_down_current and the closed-loop rows) hold at the corners
that they name. The project's own rows in signoff/lo_pll.toml name the first
five corners, except the ring's rows of section 10.3, which run at all seven.
Mismatch is sampled with 30 fixed seeds at each of the first five corners,
because the row cp_mismatch names them all.

pllgen uses the crates gds21, lef21, clap, serde, toml and chrono (chrono gives
every GDS a fixed date, so that the same design always gives the same file).

## 4. Loop sizing

pllgen models the loop from the filter's state space (src/loop_model). The
states are the capacitor voltages of R1 in series with C1, and C2, from the
control node to ground, with an optional R3 and C3 after it. C2 holds the
control node's parasitic capacitance. Three open-loop gains follow from the
same model, and each gives a unity-gain frequency and a phase margin.

| Gain | Definition | Use |
|---|---|---|
| continuous | Icp Kvco Z(s) / (N s) | the figure that vendor loop tools state |
| delayed | the same times exp(-s Tref / 2) | the specification's phase margin and the sizing's bound |
| sampled | the pump delivers Icp e as an impulse at each reference edge, and the filter and the VCO phase run freely over the period, so L(z) = C (zI - Phi)^-1 Phi B Icp with Phi = exp(A Tref) | the prediction that the benches are compared with |

The loop of the design review's finding R13 (20 uA, 3 GHz/V, 16.3 kohm,
5.92 pF, 0.299 pF) gives the figures below in
`cargo test --test loop_model -- --nocapture`.

| Gain | Bandwidth | Phase margin |
|---|---|---|
| continuous | 4.843 MHz | 63.16 deg |
| delayed | 4.843 MHz | 55.19 deg |
| sampled | 4.924 MHz | 61.17 deg |

The sampled model is checked against an event-driven time simulation of the
same loop (src/loop_model/events.rs), in which a tri-state phase detector with
its reset delay drives a pump whose current is constant between events, and
the filter and the divider's phase are carried exactly from event to event.
After a 20 ps reference phase step the two differ by at most 0.011 ps over 40
edges. A fit of the time simulation's response to a 1% frequency step gives
61.18 deg, against 61.17 deg sampled and 55.19 deg delayed, so a model that
swapped the two would be caught. The same tests compare the delay's phase
loss (7.539 deg), the peak margin of C1 / C2 = 13 (60.074 deg at
sqrt(wz wp)), a unity-gain frequency, the spur estimate and the three jitter
terms with closed forms.

`pllgen size` searches every even count of the pump's output units from 2 to
8 (Icp of 10 to 40 uA at 5 uA a unit), two cap units (12 x 12 um and
12 x 6 um), and every count of C1 units up to 200 and of C2 units up to 40.
For each it takes the least R1 on a 50 ohm grid that holds the bounds below,
and keeps the least drawn area. The cap array and the mirror arrays are
measured on pllgen's own drawings, and R1 is estimated from the rppd rules as
bars of 1 um by at most 20 um until the loop filter's cell is drawn. The
bounds hold at every corner, each with its own Kvco, Icp, rppd and cap_cmim
factors and node parasitic.

| Bound | Value |
|---|---|
| phase margin, delayed | at least 50 deg plus a 3 deg guard |
| bandwidth, delayed | at most fref / 10 |
| C2 | at least twice the node's parasitic |
| reference spur | at most -50 dBc, for a pump mismatch of 5% flowing for the 200 ps reset delay and a leakage of 1 nA, taken as one pulse a period |
| lock time | at most 2.5 us from VDD: 0.2 us of bias start, a preset of 4 R1 C1 at 0.6 V, and the acquisition of the event-driven loop with the divider half a period off |
| charge-pump mismatch | at most 5% as the root-sum-square of both mirrors' 3 sigma by Pelgrom's law and a 4.1% amplifier offset |
| RMS jitter at tt | at most 2 ps, where no other bound is broken and the halved-current fault still fails |

The corner factors are targets in designs/lo_pll.toml until characterisation
tables replace them, and the report says which it used. The VCO's phase noise
(-88 dBc/Hz at 1 MHz at tt) and the pump's noise current (0.5 pA/rtHz at any
Icp) are targets too. A fixed pump noise current favours a high Icp, since the
pump's share of the jitter then falls as 1 / Icp.

The committed designs/lo_pll.sized.toml holds the loop below. Without the
jitter target the least area is 9,948 um2 at 10 uA, with 2.86 ps at tt, so the
jitter target moves the loop to 40 uA and 20,486 um2.

| Item | Value |
|---|---|
| Icp | 40 uA (8 output units) |
| R1 | 8.90 kohm |
| C1 | 12.148 pF (111 units of 12 x 6 um) |
| C2 | 0.657 pF (6 units) |
| preset | 48 reference cycles |
| area | 15,680 um2 cap array, 46 um2 R1, 3,644 um2 NMOS mirrors, 1,117 um2 PMOS mirrors, 20,486 um2 in all |

The sizing report gives each corner as below (C2 with the 60 fF parasitic).

| Corner | Kvco (GHz/V) | Icp (uA) | Bandwidth (MHz) | Margin (deg) | Sampled bandwidth (MHz) | Sampled margin (deg) | Margin at Icp / 2 (deg) | Spur (dBc) | Lock (us) | Jitter (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.5 | 40 | 4.354 | 54.80 | 4.407 | 60.56 | 49.56 | -53.9 | 0.99 | 1.98 |
| ss_hot | 2.2 | 36 | 3.794 | 56.24 | 3.828 | 61.44 | 51.19 | -56.6 | 1.08 | 2.56 |
| ff_cold | 3.0 | 44 | 5.174 | 53.00 | 5.266 | 59.52 | 47.97 | -50.8 | 0.91 | 1.68 |

sf and fs have the factors of tt. The worst corner sits on the bound, and with
Icp halved ff_cold falls to 47.97 deg, below 50 deg, at its target Kvco of
3.0 GHz/V. The halved-current fault fails phase_margin only at a corner whose
Kvco stays below a threshold, because a higher Kvco moves the halved loop's
crossover back towards the peak of its margin. The thresholds below are the
Kvco at which the halved loop's delayed margin reaches 50 deg, found by
bisection with `pllgen loop` on 2026-12-21 on loop files of each corner's R1,
C1, C2 with the 60 fF parasitic and half its Icp from
designs/lo_pll.sized.toml. The last column is the extracted ring's mean slope
from vctrl = 0.3 to 0.9 V (section 10.4).

| Corner | Kvco target (GHz/V) | Halved margin at the target (deg) | Threshold (GHz/V) | Ring's mean slope (GHz/V) |
|---|---|---|---|---|
| tt | 2.5 | 49.56 | 2.59 | 2.53 |
| ss_hot | 2.2 | 51.19 | 2.01 | 1.83 |
| ff_cold | 3.0 | 47.97 | 3.59 | 3.61 |
| sf | 2.5 | 49.56 | 2.59 | 2.47 |
| fs | 2.5 | 49.56 | 2.59 | 2.60 |

At ff_cold, where the sizing's catch lies, and at fs the ring's mean slope is
above the threshold, so the catch at those corners is not shown for the drawn
VCO. The mean slopes at tt, ss_hot and sf lie below their thresholds, but the
margin depends on Kvco at the lock point, not on a mean slope, and the vco
bench measures Kvco only once the buffers switch. The fault therefore waits
for plan:goal:vco_gain in signoff/pending as well as for the charge pump and
the loop bench. The catch is narrow, as the architecture expected.

The spur estimate binds too. At ff_cold it gives -50.8 dBc against -50 dBc,
and it keeps C2 at 6 units. A run of `pllgen size` on a copy of the design
with the spur bound at -40 dBc gave 12,961 um2 at 30 uA, with C1 / C2 = 27.
The estimate treats the pump's mismatch as one pulse a period, which bounds
the pair of pulses that form at lock, so it is conservative until the lock
bench measures the spur.

## 5. Behavioural loop

benches/behavioural.sp is an ngspice deck of the sized loop, which
benches/behavioural.py fills in and runs as a command bench on the extracted
cap array at tt. Two XSPICE flip-flops with an AND reset through a 200 ps delay
drive a pump of behavioural current sources, which charges the extracted
cap_array (c2 on the control node, c1 behind an ideal R1) and the 60 fF
parasitic. A phase-integrating VCO with the divider folded in closes the loop.
A preset holds the control node for the sized count of cycles, the loop locks,
and the reference then steps by 1%. The driver takes the edges of ref and div
by interpolation, checks each reference edge against its exact time, and calls
`pllgen fit` on the error sampled once per reference edge, with the sized C1 /
C2 ratio. The fit finds the sampled loop's gain and zero by least squares.

`signoff run signoff/lo_pll.toml` on 2026-12-20 gave the figures below at tt.

| Figure | Fit | Sized prediction | Error | Limit |
|---|---|---|---|---|
| bandwidth | 4.351 MHz | 4.407 MHz | 1.27% | 10% |
| sampled phase margin | 60.49 deg | 60.56 deg | 0.07 deg | 3 deg |

The reference edges lay within 0.0004 ps of their exact times, and the locked
error before the step had a mean of -0.23 ps and a spread of 0.85 ps. The
extracted C2 to ground is 4.3% above the sizing's unit model (section 6), and
C1 couples to C2 by 47.5 fF across R1. The bandwidth error was not broken down
further. The bench takes about 61 s of one core.

The fit's own tests (tests/measure.rs) recover a response of the sampled model
exactly, hold within 0.02% and 0.01 deg with 2 ps of ripple added, fit the
event-driven simulation's response within 0.11% and 0.02 deg, and refuse
truncated and garbled inputs and a response that the model cannot describe.

## 6. Cap array

The loop filter's C1 and C2 share one common-centroid array of cap_cmim units,
whose size and counts come from the sized file. The sized loop has units of
12 um x 6 um, 111 for C1 and 6 for C2, placed in point-symmetric pairs on a
9 x 13 grid inside one ring of 48 dummies (189.6 um x 82.7 um). Every bottom
plate lies on one Metal5 sheet, which is vss. Each top plate meets its net's
TopMetal2 strap through one TopVia2 at the same place in every unit, and the
straps end on TopMetal1 buses above the array, where c1, c2 and vss are
labelled. The dummies' top plates reach vss through their own straps.

Units in point-symmetric pairs have their centroid at the centre, and so does
an even member. An odd member takes the centre cell, or three cells whose
offsets from the centre sum to zero, such as (-1, -1), (1, 0) and (0, 1) unit
pitches. Two odd members share such a triplet and its mirror image. Both need a
grid with an odd number of rows and columns. Only one member of a single unit
can take the centre cell, so where two or more members have one unit each,
pllgen places one unit of every odd member in the cells nearest the centre of
a grid with an even side, which keeps every centroid within half a unit pitch
of the centre. It refuses only what neither placement holds, such as five
members of one unit each.

A strap runs only in the columns that hold its net. A first drawing with every
strap in every column coupled c1 to c2 by 110 fF, a sixth of C2, which would
have placed a capacitor across R1.

The figures below come from `signoff run signoff/lo_pll.toml` and from
`cargo test --test extracted_capacitance -- --nocapture`, which compares a hand
calculation (1.5 fF/um2 of area and 0.04 fF/um of perimeter, 109.44 fF a unit,
the sizing's own unit model) with the netlist that `signoff extract` writes.
The capacitance to ground is compared, since the coupling between c1 and c2
lies across R1 in the filter.

| Figure | Hand calculation | Extracted |
|---|---|---|
| C1 to ground | 12,148 fF | 12,377 fF (+1.9%) |
| C2 to ground | 656.6 fF | 685.0 fF (+4.3%) |
| Coupling c1 to c2 | | 47.5 fF |
| Area | | 15,680 um2 |

The strap of c2 runs over more rows of c1 units than in the first array of
7 x 7, so the coupling rose from 14.8 fF to 47.5 fF. Across R1 of 8.9 kohm it
adds a pole near 380 MHz, far above the loop's 4 to 5 MHz.

Three limits of the unit size are tested just past each side: a unit must be at
least 11.4 um wide to carry three TopMetal2 straps, and at least 2.94 um tall so
that its top plate lands a TopVia2. Units of an odd number of grid steps keep
every shape on the 5 nm grid. These variants were also run through the kit's
KLayout DRC deck once, outside CI, with no violation.

The arrays of odd members below are built by the tests in
tests/array_centroids.rs, which follow each unit from its TopVia2 up its strap
to a labelled bus in the GDS and check each member's count and centroid. On
2026-12-19 the five that build were also run once through `signoff run --only
drc,lvs,pex,lef` in a scratch copy of the project that listed them as its cells.
All five passed. These arrays are not signed off in CI, where only cap_array
is.

| Case | Members (units) | Unit (um) | Rings | Centroids |
|---|---|---|---|---|
| array_odd_23_39_34 | 23, 39, 34 | 18 x 6 | 2 | exact |
| array_odd_1_11 | 1, 11 | 12 x 3 | 1 | exact |
| array_odd_7_13 | 7, 13 | 30 x 30 | 2 | exact |
| array_odd_1_40_17 | 1, 40, 17 | 20 x 10 | 1 | exact |
| array_single_units | 1, 1, 6 | 16 x 8 | 1 | 0.5 pitch on each axis for the single units |
| array_five_single_units | 1, 1, 1, 1, 1 | 24 x 8 | 1 | refused |

The counts 23, 39 and 34, and 1 and 11, come from a random draw of array
specifications that the first pattern refused. Their unit sizes and ring counts
were chosen for these cases.

## 7. Mirror arrays

The charge pump's NMOS sink and PMOS source are common-centroid arrays of unit
devices that pllgen draws itself. A unit has upright fingers of Activ and
GatPoly with source and drain columns alternating from a source at the left.
Every finger meets one GatPoly strap above the Activ, whose contacts land on a
Metal1 pad. Each array keeps one ring of dummies (a dummy at each row end and a
dummy row above and below), with gate, drain and source on the rail. Every row
holds the same Metal2 tracks: the rail and one drain track for each member over
the Activ, and the gate track over the pads. Each unit reaches its tracks
through Via1 on its own Metal1 stripes, so every member sees the same wiring.
The tracks end on Metal1 buses at both sides of the array, and the rail's
tracks on the tie ring. The NMOS array lies in a ptap ring, which is vss. The
PMOS array lies in an NWell with an ntap ring, which is vdd, inside a ptap ring
on vss.

The arrays have the ports below, in the order of their netlists.

| Port | nmos_mirror_array | pmos_mirror_array |
|---|---|---|
| gate | common gate | common gate |
| one port for each member | drain of reference, replica and output | drain of replica and output |
| vss | sources, substrate and dummies | substrate ring |
| vdd | | sources, NWell and dummies |

The unit sizes come from designs/lo_pll.toml. The reference has 4 units, and
the replica and output members take the sized file's 8 output units, which
set Icp at 5 uA a unit.

| Array | Unit (w, l, ng) | Units | Grid with dummies | Area |
|---|---|---|---|---|
| nmos_mirror_array | 8 um, 8 um, 2 | reference 4, replica 8, output 8 | 6 x 7 | 3,644 um2 |
| pmos_mirror_array | 8 um, 2 um, 2 | replica 8, output 8 | 6 x 6 | 1,117 um2 |

The 5% of cp_mismatch is shared in root-sum-square between the NMOS mirror
(2%), the PMOS mirror (2%) and the error amplifier's offset with the switches
(4.1%). Each mirror is held to its 2% by a goal in signoff/lo_pll.toml on the
mirror bench, benches/mirror.sp, which benches/mirror.py runs on the extracted
array at each corner. The first member is diode-connected and fed the sized
file's unit current (5 uA) a unit, and every other member's drain is held at the gate's voltage, so that the
ratio shows matching alone. The driver runs the deck once with the corner's
models and once for each of 30 fixed seeds (1 to 30) with the corner's mismatch
section of the kit's MOS library. It prints each member's current, its ratio
error against its unit count, gm / Id of the input, and the largest |mean| +
3 sigma of the ratio error over the members.

The unit was sized by the sigma that Pelgrom's law expects, and not by one
draw of 30 seeds. The sigma of 30 samples moves by about 13% (one standard
deviation) from draw to draw. With 4 units a member, a change of bus pitch
alone, which left every device as it was, moved one NMOS figure from 1.61% to
1.89%. The sizing now counts both mirrors by Pelgrom's law for each output
count (section 4), and its 8 output units leave the mirrors well inside their
2%.

The table below comes from `signoff run signoff/lo_pll.toml` on 2026-12-20
with 8 output units (mirror_nmos and mirror_pmos, 30 seeds at each corner,
worst member).

| Corner | NMOS sigma | NMOS mean + 3 sigma | PMOS sigma | PMOS mean + 3 sigma |
|---|---|---|---|---|
| tt | 0.32% | 1.01% | 0.28% | 0.84% |
| ss_hot | 0.27% | 0.84% | 0.25% | 0.75% |
| ff_cold | 0.40% | 1.27% | 0.32% | 0.97% |
| sf | 0.32% | 1.00% | 0.28% | 0.84% |
| fs | 0.32% | 1.02% | 0.28% | 0.84% |

ff_cold is the worst corner, because gm / Id of the units is highest there
(13.6 / V for the NMOS against 8.9 / V at ss_hot). Smaller NMOS units were
run first, with 4 units a member, on the same bench and seeds. Units of 4 um,
2 um and 2 fingers reached 5.8% at ff_cold, and units of 6 um, 6 um and 2
fingers 2.10%. Units of 8 um, 6 um and 2 fingers gave 1.61% and 1.89%,
against 1.81% that Pelgrom's law expects. Units of 8 um, 6 um and one finger were refused by LU.b
(21.9 um from the ring). The NMOS unit is kept at W / L = 1 because its drain
must work down to 0.3 V. A probe with the kit's models, outside the project,
gave a saturation voltage of 0.195 V at ss_hot for W / L = 1.5 at 5 uA, and a
narrower unit raises it.

The arrays take 4,761 um2 together, more than the 1,500 um2 that the area
budget of the architecture gives the whole charge pump.

`cargo test --test mirror_bench -- --nocapture` compares the bench at tt with
two hand calculations. Each output carries 39.999 or 40.000 uA against 40 uA
from the unit counts. Pelgrom's law with the kit's constants (3.9 and
2.2 mV um for the threshold, 0.5% and 0.33% um for the mobility, NMOS and PMOS)
and the bench's gm / Id gives the ratio's sigma below.

| Member | Pelgrom | 30 seeds |
|---|---|---|
| NMOS replica | 0.322% | 0.244% |
| NMOS output | 0.322% | 0.320% |
| PMOS output | 0.290% | 0.277% |

The tests in tests/mirror_arrays.rs read the GDS back. Each device has the
requested w, l and finger count. Each unit's net is followed from its Via1
along its track to a labelled bus, and every member's count and centroid are
checked, for unequal members in both orders and for odd PMOS members. Every
unit on the array's edge is a dummy whose gate misses the gate track and is
tied to its source, and every shape lies on the 5 nm grid. A finger
of 300 nm (the least that holds a contact, Cnt.a and Cnt.c) and a gate of
130 nm (Gat.a1) are drawn, and 295 nm and 125 nm are refused with the rule
named. An array whose centre lies 20,050 nm from its tie ring is refused with
LU.b, and the next finger size down is drawn. Five of these cases
(mirror_odd_width, mirror_pmos_odd, mirror_finger_least,
mirror_tie_reach_inside and mirror_unequal) were run once through `signoff run
--only drc,lvs,pex,lef` in a scratch copy of the project that listed them as
its cells, on 2026-12-20, and all five passed. CI signs off only the design's
two arrays. Section 7.2 of the SG13G2 Layout Rules says that the latch-up
rules are not checked by default, so pllgen checks LU.b itself.

## 8. Divider

The divider divides the VCO's differential output by the modulus of
designs/lo_pll.toml (32) and gives the phase detector a CMOS clock at
109.375 MHz. It is a chain of divide-by-2 stages. The first is a CML
master-slave latch pair clocked at the VCO frequency, and each later stage is
a true-single-phase-clock (TSPC) flip-flop whose inverted output feeds its own
data input. A modulus of 32 gives the CML stage and four TSPC stages. pllgen
refuses a modulus that is not a power of two or is below 2, with the design
file and the key loop.modulus, and writes nothing.

The divider has the ports below, in the order of its netlist.

| Port | Direction | Function |
|---|---|---|
| clk_p, clk_n | input | differential clock from the VCO |
| enable | input | high to divide, low to hold the divider in reset |
| div | output | CMOS clock at the input frequency / 32, for the phase detector's enable gate |
| vdd, vss | supply | 1.2 V and ground |

### 8.1 Circuit

Each CML latch has a sense pair and a cross-coupled latch pair on PMOS loads
whose gates are at vss, and a clock pair steers the tail current between the
two pairs. The master senses while clk_p is high and the slave while clk_n is
high. The tails mirror a diode that a PMOS reference feeds while enable is
high. A converter turns the slave's outputs into a CMOS clock: a differential
pair draws a second tail's current either through a PMOS load, whose drop
turns on an output PMOS, or from the output itself, and an inverter buffers
the output for the first TSPC stage. Every device size is in the tables
[divider.first], [divider.later] and [divider.control] of designs/lo_pll.toml.
Every length is 0.13 um except the three tails and the bias diode (0.15 um),
the reference (0.35 um) and the converter's load (0.14 um).

While enable is low every node that holds state is driven to a rail:

| Node | Held by | Level |
|---|---|---|
| bias | bias_off, with the reference off | vss, so no tail conducts |
| CML outputs | their loads | vdd |
| converter output | converter_hold | vdd |
| first TSPC stage's clock | the converter's inverter | vss |
| each TSPC stage's precharged node | its precharge PMOS, with the clock low | vdd |
| each TSPC stage's data node | its data latch, transparent with the clock low | vss, following qb |
| each TSPC stage's qb | hold_p | vdd |

The nodes inside the TSPC stacks between two devices that are both off drive
no gate and are left to leakage. Both outputs of each CML latch sit at vdd
while it is disabled, so the latch starts from no defined state, and the first
edge of div after enable rises falls at one of two input periods.

The first stage was chosen by simulation in three attempts, each against the
6.6 GHz of the top-frequency goal at ss_hot.

| Attempt | First stage | Result |
|---|---|---|
| 1 | TSPC, sized on the schematic | 5.3 to 6.0 GHz at ss_hot on the schematic alone, with an inverter delay at fan-out 1 of 27 ps at tt and 38.5 ps at ss_hot |
| 2 | CML with the PMOS-fed bias, sized on the schematic | 8.0 GHz at ss_hot and 10.5 GHz at tt on the schematic, 466 uA at the worst corner; after layout 4.58 GHz at tt, and no exact division at 3.5 GHz at ss_hot |
| 3 | CML re-sized and re-placed on the extracted netlist | the table of section 8.3 |

The schematic runs of attempts 1 and 2 were probe decks that are not in the
repository. Attempt 3 split each latch's sense and latch pairs into strips
under their loads, so that the four outputs stay short, and gave the converter
its resistive load and a single output inverter.

### 8.2 Layout

The divider is a row cell, drawn by the row helpers in src/layout/rows.rs and
src/layout/route.rs that the phase detector, charge pump and VCO will use.
From the bottom up it holds a vss rail over a ptap strip, the NMOS row, one
routing channel, the PMOS row in an NWell, and a vdd rail over an ntap strip.
Devices that share a net sit in one strip of Activ and share its diffusion.
Both rows use one column grid at a 410 nm pitch, and every net between columns
runs on its own Metal2 track in the channel (470 nm pitch), reached from the
devices on Metal1. The tracks are assigned by the left-edge method under the
constraints of the columns that reach the channel from above and below. Strips
are placed in groups, each right of the group before it in both rows, so that
a stage's NMOS and PMOS halves lie above each other. Where the constraints
form a cycle, the group's PMOS half moves right by up to 6 columns, and a
cycle that no move breaks is refused. The ports are labelled on their metal:
vdd and vss on the Metal1 rails, and the signals on their Metal2 tracks.

`pllgen rows SPEC` draws a standalone row cell from a description of its
strips, with its SPICE, GDS and LEF (see tests/cases/rows_inverter.toml and
tests/cases/rows_groups.toml).

A row cell may also hold rppd resistors (`[[resistors]]` in a row file,
`Rows::resistor` in a block). Each stands in the NMOS row as an even number of
upright bars on the column grid, joined in series by Metal1 straps alternately
at the bottom and the top, so that both ends come out at the channel side and
are routed like diffusions. The netlist holds one rppd per bar, its bulk at
ground. The bars' tops meet the NMOS Activ's, and the NMOS row grows to the
longest bar, up to the latch-up reach of its Activ (LU.b). See
tests/cases/rows_resistor.toml.

The divider is 72.655 x 12.99 um (943.8 um2) and holds 82 devices. Its
extraction carries 144.6 fF of wiring capacitance in 319 capacitors, of which
5 to 8 fF load each CML output.

### 8.3 Figures

The divider bench, benches/divider.sp, runs at each of the five corners on the
extracted divider. benches/divider.py drives it. The clock reaches clk_p and
clk_n through two inverters from ideal pulse sources, so that the first stage
sees the edges of real gates, and div drives one inverter as the phase
detector's enable gate will. The divider has its own supply source, whose
current is the supply figure. The driver finds the top frequency by 7
bisection steps between 2 and 12 GHz, and counts a trial as dividing when
each of 4 output periods after the first output edge holds exactly 32 rising
edges of clk_p. The supply current is the mean over 2 output periods from
the 3rd after enable, at 3.5 GHz, and the parked current comes from a DC
operating point with enable low, once with the clock parked high and once
low.

The table below comes from `signoff run signoff/lo_pll.toml` on 2026-12-20.

| Corner | Top frequency | Supply at 3.5 GHz | Supply at 1.75 GHz | Parked current | Output at 3.5 GHz |
|---|---|---|---|---|---|
| tt | 5.906 GHz | 0.525 mA | 0.400 mA | 1.4 nA | 109.375 MHz |
| ss_hot | 4.734 GHz | 0.410 mA | 0.306 mA | 1.5 nA | 109.375 MHz |
| ff_cold | 8.172 GHz | 0.682 mA | 0.543 mA | 1.8 nA | 109.375 MHz |
| sf | 5.984 GHz | 0.537 mA | 0.418 mA | 2.3 nA | 109.375 MHz |
| fs | 5.828 GHz | 0.515 mA | 0.385 mA | 1.8 nA | 109.375 MHz |

The supply goal (at most 0.7 mA) and the parked goal (at most 1 uA) hold at
each of the five corners that their rows name. The top-frequency goal (at least
6.6 GHz) holds at ff_cold alone, and stays open in signoff/pending with the
best figure of ss_hot. The two parked levels of the clock give the same current
to four digits, because with the tails off the clock pairs carry no current.

### 8.4 Top frequency

Two probe runs at ss_hot on the extracted divider, outside the committed
benches, show where it fails. The bench deck at 5.125 GHz, with the first
stages' nodes saved, showed each slave output swinging only 0.19 V (0.83 to
1.02 V), the converter's output between 0.22 and 0.72 V and the first TSPC
stage's clock between 0.50 and 1.13 V, and the first TSPC stage toggled once
in 3 ns. A second deck cut the converter's inverter off the first TSPC stage
and clocked the four TSPC stages from a bench inverter at 50% duty. They
divided by 16 up to a 2.1 GHz clock and failed at 2.2 GHz. Both halves fall
short, for the reasons below.

- Each CML output carries 5 to 8 fF of wiring, about as much as the gates on
  it, because the one channel holds 16 Metal2 tracks to serve the TSPC
  stages' constraints.
- The PMOS reference sets the tail current by the PMOS threshold and
  mobility, and the supply rises by 1.66 times from ss_hot to ff_cold. ff_cold
  spends the 0.7 mA budget, and ss_hot runs on 0.41 mA.
- A 6.6 GHz input clocks the first TSPC stage at 3.3 GHz, far above the
  2.1 GHz that it divides at ss_hot.

A fourth round of probes, on the schematic at ss_hot, ff_cold, tt, sf and fs
on 2026-12-20, asked whether re-sizing alone closes the gap. They were probe
decks outside the repository: one CML stage clocked through the bench's two
inverters, with 7 fF on each output and a 1.45 um NMOS pair as its load, and
a stage counted as dividing when its output crossed zero once in every two
input periods with at least 0.15 V of swing.

| Probe | Result |
|---|---|
| PMOS reference (0.3 / 0.35 um, gate at vss) into the bias diode | 14.4 uA at ss_hot, 20.9 at fs, 21.3 at tt, 21.7 at sf and 32.0 at ff_cold: 2.2 times from ss_hot to ff_cold |
| First stage as committed (sense 1.2 um, latch 0.8 um, load 0.5 um) | divides up to 3.5 GHz at ss_hot and fails at 5 GHz; 165 uA at ss_hot and 348 uA at ff_cold with the reference |
| First stage re-sized: sense 2.8 um, latch 0.4 um, load 0.7 um, reference 0.6 um | divides from 2 to 7.2 GHz at ss_hot (fails at 7.8), drawing 225 uA, and up to 9.6 GHz at tt and 10.8 GHz at ff_cold and fs (the top of the grid), drawing 489 uA at ff_cold; at sf it fails at 2 GHz, passes from 2.5 to 6.6 GHz and fails at 7.2 GHz |
| Whole divider with the committed sizes, same wiring estimate | 637 uA at ff_cold with a 3.5 GHz input, 289 uA more than the committed first stage alone: the converter and the TSPC stages |

A weak latch pair under a strong sense pair is what makes the stage fast: it
regenerates less and follows its input sooner. But that stage alone draws
489 uA at ff_cold, and with the converter and TSPC stages as they are the
divider would draw about 0.78 mA there, over the 0.7 mA of the supply goal,
before a second CML stage is added for the first TSPC stage (which divides
only up to a 2.1 GHz clock at ss_hot, less than the 3.3 GHz that a 6.6 GHz
input gives it). With every current referred to a MOS device, the current
that ss_hot needs for speed rises 2.2 times at ff_cold, so the top-frequency
goal and the supply goal cannot both hold. Both need a tail current that does
not rise from ss_hot to ff_cold: a beta multiplier on rppd, whose current
goes as 1 / (mobility R^2), so that the lower mobility of the hot corner
offsets its higher resistance (a hand estimate from the kit's corner
resistances, not yet simulated), or the reference current of the planned
bias cell (plan:cell:bias). The re-sized stage also needs its latch ratio
set again for sf, where it failed at 2 GHz. Row cells can now hold rppd bars
(section 8.2), but no resistor-referenced tail current has been designed for
the divider, which keeps the committed sizes; the goal stays open with the
best figures above.

### 8.5 Hand calculations

`cargo test --test divider_bench -- --nocapture` draws the divider, runs
`signoff sim` on it at tt, and compares the bench with two hand calculations.

The output frequency from the edges of div is 109.380 MHz, against
3.5 GHz / 32 = 109.375 MHz (0.005%). The test's bound is 0.1%, which a
missing or an extra stage would miss by a factor of 2.

The bias current of the CML stage is about the same at any frequency of a
running clock, so the supply is checked by its rise from 1.75 GHz to
3.5 GHz. Every CMOS net (the converter's
output, the inverters' outputs and the TSPC stages' nodes) makes one full
swing each period of its own stage's output. Its capacitance is summed from
the extracted netlist: wiring, the gates on it (Cox W (L + 2 overlap), with
the kit's oxide thickness and overlap) and its junctions at zero bias (the
kit's bottom and sidewall capacitance per area and perimeter). C V f over the
change of frequency gives 115.5 uA, against 125.1 uA from the bench (525.1
and 399.9 uA), and the test's bound is a factor of 1.5. The current at
3.5 GHz less the current at a DC operating point with enable high and the
clock stopped was tried first, and gave 123 uA against 231 uA from C V f. That
DC point drew 402 uA at tt, while a probe run of the bench deck at 0.875,
1.75 and 3.5 GHz (329, 400 and 525 uA) extrapolates to about 260 uA at zero
frequency, so the bias draws less with a running clock than with one parked
at a rail.

### 8.6 Fault

tests/faults/divider_no_hold.patch is a deliberate test bug that draws the
third stage without hold_p, so that its qb is held by its charge alone while
enable is low. signoff applies it in a copy, rebuilds the views, runs the
divider_parked row, and must see it fail. In the run of section 8.3 it gave
10.03 uA at ff_cold against the bound of 1 uA, and from 0.0019 uA at the other
four corners, under the bound, so the DC operating point catches the missing
hold device at one corner of five.

## 9. Phase detector

The phase detector compares the reference with the divider's output and
drives the charge pump's switches. The reference and the divider output each
pass an identical enable gate, and each gate's output clocks a flip-flop:
UP rises on a rising edge of ref_pfd and DN on a rising edge of div_pfd. Once
both are high, a delayed AND of the two resets both flip-flops, so that UP
and DN always pulse together and the charge pump has no dead zone.

The cell pfd has the ports below, in the order of its netlist.

| Port | Direction | Function |
|---|---|---|
| ref | input | reference clock, 109.375 MHz |
| div | input | divider output |
| enable | input | high to run, low to hold both flip-flops in reset |
| ref_pfd, div_pfd | output | the enable gates' outputs (ref and div while enable is high), where the lock bench takes its edges |
| up, upb | output | UP for the charge pump's source switch, and its complement |
| dn, dnb | output | DN for the charge pump's sink switch, and its complement |
| vdd, vss | supply | 1.2 V and ground |

### 9.1 Circuit

Each enable gate is a NAND of its input and enable followed by an inverter.
Each flip-flop is made of five static NAND gates. Two form a latch (m and
mb) that is armed while the clock is low, a third (sb) falls when the clock
rises on an armed latch, and the last two form the output latch (q and qb),
which sb sets and reset_b clears. UP is an inverter on qb, so that it falls
one gate after reset_b, and upb is an inverter on UP. The reset is a NAND of
UP and DN, an odd number of inverters (delay_inverters, 3) and a NOR with
the complement of enable, whose output reset_b clears both latches of both
flip-flops. The AND's NAND has two NMOS stacks in parallel with the inputs
in opposite order, so that UP and DN see the same load and the same delay to
reset_b. Every size and the inverter count are in the tables [pfd],
[pfd.gate], [pfd.flop], [pfd.output] and [pfd.reset] of designs/lo_pll.toml,
where switch_load (5 fF) is the charge pump's switch-gate capacitance that
the bench puts on each output until the charge pump exists.

While enable is low, reset_b is low and both gates' outputs are low, so every
node of the cell is the output of a static gate at a rail.

| Node | Level while enable is low |
|---|---|
| ref_pfd, div_pfd | vss |
| reset_b | vss |
| m, mb, sb, qb of each flip-flop | vdd |
| q, up, dn | vss |
| upb, dnb | vdd |

### 9.2 Layout

The phase detector is a row cell drawn with the divider's helpers
(section 8.2). Each gate is a group, so that its NMOS and PMOS halves lie
above each other. From left to right it holds the reference's enable gate,
flip-flop and drivers, the enable inverter and two delay inverters, the
AND, the last delay inverter and the NOR, and then the divider's drivers,
flip-flop and enable gate. The divider's side is the reference's mirrored,
gate by gate and strip by strip, and a lone device is turned round by
trading its drain and source. Each net of the divider's side is paired with
its match on the reference's side, and the channel gives the second net of a
pair the track of the first wherever its span is free there, so that both
have the same stubs and the same neighbours. up and dn both reach into the
AND, whose inputs alternate along its strip, so they overlap and take
tracks of their own. The cell is 52.99 x 9.23 um (489.1 um2) and holds 78
devices. Its extraction carries 65.0 fF of wiring capacitance in 194
capacitors.

### 9.3 Figures

The bench, benches/pfd.sp, runs at each of the five corners on the extracted
phase detector, driven by benches/pfd.py. ref and div each come from an
ideal source through two bench inverters, and each output carries the
switch load. One transient of 79.3 ns steps through phase errors of 0,
+5 ps, -5 ps, +100 ps, -100 ps, +2 ns, -2 ns and +1 ns, one reference cycle
each after one skipped cycle, with a largest step of 2 ps. Two runs of 32
reference cycles with div at 1.2 and 0.8 times the reference give the
frequency sense, and four operating points with enable low give the parked
current. A positive phase error means that ref leads. Edges are taken at
half of VDD.

The table below comes from `signoff sim signoff/lo_pll.toml pfd` on
2026-12-20 with the design of commit 8e8674e.

| Corner | Shortest pulse | Path skew | Reset delay | Gain error | UP - DN at +5 / -5 ps | Frequency sense | Parked current |
|---|---|---|---|---|---|---|---|
| tt | 426.1 ps | below 1e-6 ps | 307.8 ps | 10.5% | 5.53 / -4.93 ps | 1 | 1.5 nA |
| ss_hot | 611.6 ps | below 1e-6 ps | 443.2 ps | 9.4% | 5.47 / -4.84 ps | 1 | 1.4 nA |
| ff_cold | 299.1 ps | below 1e-6 ps | 215.3 ps | 9.3% | 5.46 / -5.04 ps | 1 | 2.2 nA |
| sf | 421.7 ps | below 1e-6 ps | 305.2 ps | 2.5% | 5.11 / -5.12 ps | 1 | 2.9 nA |
| fs | 430.7 ps | below 1e-6 ps | 310.2 ps | 18.5% | 5.93 / -4.77 ps | 1 | 1.5 nA |

The delays from ref to ref_pfd and from div to div_pfd are equal at each
corner (59.9 ps at ff_cold, 82.1 ps at tt, 116.5 ps at ss_hot), because the
two paths extract alike. The 100 ps points lie within 3.9% and the 2 ns
points within 0.06% of the phase error. Every goal (the shortest pulse at
least 100 ps, the gain error at most 20%, the frequency sense at least 1, the
parked current at most 0.5 uA) and both binding rows (the path skew at most
5 ps, the reset delay at least 150 ps) hold at each of the five corners
that the rows name. The reset delay exceeds the architecture's 250 ps at every
one of them but ff_cold (section 9.4).

The operating points start from gmin stepping. ngspice's direct Newton
solve of the latches stopped on states that are no solution at three
corners of an earlier sizing (up to 0.71 mA flowing back into the supply at
ss_hot and 100 uA at fs), while gmin stepping and the KLU solver agree to
three digits at every corner and parked level.

### 9.4 Matching and the reset delay

The gain error is the worst deviation of the mean of UP minus DN from the
phase error, over the six points, so at the 5 ps points a static offset of
1 ps between the two sides already costs 20%. The layout was matched in five
recorded attempts, each run with `signoff sim` at the five corners.

| Attempt | Layout | Gain error | Path skew |
|---|---|---|---|
| 1 | both sides drawn in the same order | 370 to 766% | 10.1 to 20.1 ps |
| 2 | the divider's side in mirrored gate order | 74 to 159% | 2.6 to 5.1 ps |
| 3 | as 2, with stronger enable gates, output latches and reset gates | 49 to 106% | 1.5 to 3.0 ps |
| 4 | as 3, with paired nets on the same channel track | 33 to 59% | 0.9 to 1.8 ps |
| 5 | as 4, with lone devices turned round (section 9.3) | 2.5 to 18.5% | below 1e-6 ps |

In attempt 4 the enable gates' inverters still ran from source to drain on
both sides, so ref_pfd ended two columns short of the mirror of div_pfd.
Attempt 5 leaves UP longer than DN by 0.0 to 0.6 ps, and the rest of the
error is a slope of 1.02 to 1.07 between -5 and +5 ps. A schematic probe of
an earlier sizing, outside the repository, gave 5.0 to 5.2 ps at the 5 ps
points as well, so the slope is the circuit's and not the layout's. Its
cause was not traced further.

The reset delay runs from the later of UP and DN rising to reset_b falling.
Gate delays spread by about 2 times between ff_cold and ss_hot, more than the
1.67 of the architecture's window of 150 to 250 ps, so no inverter count meets both
ends. The design holds the lower bound, which keeps the pulses well above the
charge pump's switch turn-on, at each of the five corners, and the upper bound
is listed in signoff/pending.

### 9.5 Hand calculation

`cargo test --test pfd_bench -- --nocapture` draws the phase detector, runs
`signoff sim` on it at tt, and compares the mean of UP minus DN at a phase
error of +1 ns with 1 ns / 9.1429 ns = 0.109375. The bench gives 0.10944 at
tt in the run of section 9.3 (0.06% high), and the test's bound is 2%, which
a swapped UP and DN (-0.109) or a factor of 2 would miss.

### 9.6 Faults

Two planted faults run in signoff's fault check, each a patch of the
generator under tests/faults/.

| Fault | Change | Caught by |
|---|---|---|
| pfd_single_delay | the reset delay cut to one inverter | pfd_reset_delay (at least 150 ps) |
| pfd_ref_inverters | two more inverters between the reference's enable gate and ref_pfd | pfd_path_skew (at most 5 ps) |

With one delay inverter, a `signoff sim` of the phase detector on 2026-12-20
(delay_inverters set to 1 in a working copy of the design of section 9.3)
gave a reset delay of 130.4 ps at ff_cold and 185.0 ps at tt. Its shortest
pulse was still 212.6 ps and its gain error at most 15.4%, so neither the
pulse goal nor the gain-error goal catches this fault, and the reset-delay
row does.

## 10. Ring VCO

The VCO is a differential current-mode ring of four delay cells, the last one
crossed into the first. PMOS triode loads take their gate from a replica cell,
so that the swing stays a fixed fraction of VDD, and the tails' current comes
from a converter driven by vctrl. Buffers turn the inputs of the cell placed
next to them (ring3 of four cells) into CMOS clocks for the divider and for
out_p and out_n. The cell ring_vco has the
ports below, in the order of its netlist.

| Port | Direction | Function |
|---|---|---|
| vctrl | input | control voltage, 0.3 to 0.9 V across the tuning range |
| enable | input | high to run; low turns off the bias, converter, replica and tails and parks every buffer at a rail |
| clk_p, clk_n | output | CMOS clocks to the divider |
| out_p, out_n | output | CMOS outputs, 50 fF each |
| vdd | supply | ring, replica, converter, bias and the enable inverter |
| vdd_buffer | supply | every buffer stage, at the potential of vdd, so that a bench can measure the buffers' current on its own |
| vss | supply | ground, and the bulk of every NMOS and rppd |

### 10.1 Circuit

Each delay cell is an NMOS pair on an NMOS tail with two PMOS loads, whose
common gate is load_gate. A scaled replica cell carries its tail current
through one load, and a common-gate PMOS from the replica node to load_gate,
biased by a PMOS diode whose source sits on a resistor divider from vdd
(reference_top and reference_bottom), holds the replica's drop at the
divider's upper leg, about 0.46 of VDD. The tails' gate is the diode of a
mirror fed by four currents.

| Current | Source | Sense with temperature and corner |
|---|---|---|
| base | a beta multiplier on rppd, mirrored from beta_p | rises with temperature |
| threshold | Vgs / R of threshold_sense, held across a resistor by threshold_follower and mirrored from threshold_bias | falls with temperature, higher at ss than at ff |
| vctrl | a vctrl stage degenerated by rppd, mirrored up | follows vctrl, rises with temperature |
| sink, taken off | (VDD - 2 Vgs) / R from a resistor and two stacked NMOS diodes | much larger at ff than at ss |

The base and threshold currents offset each other's temperature drift, and
the sink takes more current at the fast corners, where the ring is faster at
a given tail current. The beta multiplier's start-up pulls beta_p down until
beta_n rises, and threshold_start feeds a copy of the beta current into
threshold_gate, so that the threshold loop has no state without current.
While enable is low, the reference divider and the sink are switched off,
beta_p, threshold_bias and the vctrl stage's diode are pulled to vdd, beta_n,
threshold_gate, tail_gate and load_gate to vss, and each buffer's level node
to a rail. The
buffer is an NMOS pair on ring3 with PMOS diode loads,
mirrored to two push-pull level nodes, each held at the following inverter's
threshold by a transmission gate, two inverters a side coupled by weak
cross-coupled inverters, and the drivers of clk_p, clk_n, out_p and out_n.
Every size, the cell count and the output load are in the tables
[ring_vco] to [ring_vco.resistors] of designs/lo_pll.toml. They come from
the second round of doc/vco_study.rst, with the ring cells, the replica and
the converter resized on the extracted cell for the seven corners
(section 10.4).

### 10.2 Layout

ring_vco is a row cell. From left to right it holds the enable inverter, the
beta multiplier and start-up, the converter, sink and threshold reference,
the reference divider,
replica and amplifier, the four delay cells in the order 1, 4, 2, 3, so that
every connection of the ring spans at most two cells, and the buffer, whose
input pair sits beside cell 3, with its p side, cross-coupled inverters and n
side. The two sides of each cell share
one strip each for the pair and the loads. The buffer's two sides are drawn
with the same strips either side of the cross-coupled inverters, but not in
mirror, and the channel pairs out_p with out_n, clk_p with clk_n and the two
level nodes. Each resistor is a set of upright
rppd bars in the NMOS row (section 8.2). The cell is 241.97 x 16.16 um
(3,910.2 um2) and holds 226 MOS fingers and 62 rppd bars, and it passes drc,
lvs, pex, lef and rebuilt. tests/ring_vco.rs checks the ring's connections
for four and three cells, the supply of every buffer stage, the loop,
start-up and parking of the threshold reference, the refusals of
bad counts, devices, resistors and loads, and the labelled pins, on cases
that tests/cases/ring_vco_cases.py writes from the design file.

### 10.3 Bench

benches/vco.py runs benches/vco.sp on the extracted ring_vco and divider,
with 50 fF on each of out_p and out_n and one inverter on div. The VCO is
enabled from the operating point, and the divider's enable rises 0.1 ns into
the run, because with a balanced ring the clock buffers sit at their
threshold and the divider's latches have no operating point. Every hold of
vctrl lasts 2.5 ns and is judged over its last 1.5 ns, and each hold starts
with a kick of 20 uA for 20 ps into ring1_p and out of ring1_n. A hold
oscillates when out_p rises through VDD / 2 at least four times in its
window, with a rise within 1.5 periods of each end of the window, every
period within 2% of their mean, and a swing within 10% of each rail in every
period, so that a kick that dies away is no oscillation.

The first transient holds vctrl at 0.3 V for one hold and then climbs from
0.3 V in 10 mV holds. ngspice's control script counts the rises and the
swing of each window and stops the climb at the first hold that oscillates;
the driver then checks that hold by the full rule above and takes f_low
there. The same transient goes on through holds at 0.35 to 0.9 V in 50 mV
steps and 11 holds at VDD, where f_top is taken and divider_ok counts the
clock's rises in two whole divider periods. A ring that oscillates nowhere on
the climb stops there. A second transient holds the five levels from 20 mV
below to 20 mV above the level that gives 3.5 GHz, interpolated between the
points; Kvco is the slope between the holds 10 mV either side, and the core
and buffer currents and the swing are taken in the middle hold. An
operating point with enable low and vctrl at vss gives the parked current.
The bench prints f_low_ghz, f_high_ghz, f_top_ghz, divider_ok, the five
table frequencies, kvco_ghz_per_v, core_ma, buffer_ma, swing_ok and
parked_ua, with num_threads set to 1 by signoff's init.

The largest time step is 3 ps. On 2026-12-20 a 12 ns transient of the first
study candidate's schematic at tt, held at vctrl = 0.6 V, gave the frequency
of the first cell's differential output below, over its last 6 ns, against
the same run at 1 ps.

| Largest step | Frequency error | Run time of one core |
|---|---|---|
| 1 ps | reference (4.2359 GHz) | 22.7 s |
| 3 ps | -0.06% | 7.8 s |
| 5 ps | -0.18% | 5.6 s |
| 10 ps | -0.61% | 3.3 s |
| 30 ps | -4.5% | 2.4 s |

tests/python/test_vco_bench.py tests the rules of oscillation, the first
oscillating hold, the interpolation to 3.5 GHz, the gain, the divider count,
the swing and the mean current, with cases just past each bound, values in
both orders, a waveform that stops, one that starts late, a kick that dies
away and an oscillation that starts after it has, and garbled inputs. It also
runs the whole driver, both control scripts included, in ngspice on a
behavioural stand-in (tests/cases/vco_standin.spice) with the committed
divider, and compares every figure with the stand-in's own law: 2.6 GHz +
2.5 GHz/V x (vctrl - 0.35 V), 1.2 mA and 0.6 mA.

benches/vco_ring.py is the ring's own bench, the smallest check of vco_low
and vco_high while the buffers do not switch. It runs the vco bench's deck,
benches/vco.sp, on the extracted ring_vco and divider, and takes
the frequency of ring1_p - ring1_n with vctrl held at 0.3, 0.6 and 0.9 V,
each in a transient of 7 ns of its own from the operating point. A kick of
20 uA for 20 ps into ring1_p and out of ring1_n 0.1 ns into each run sets the
ring off from its balanced point, so that a ring of little gain grows slowly
and is not lifted above its own swing. The window is the last 3 ns. A level
oscillates when the difference rises through zero at least four times in the
window, with a rise within 1.5 periods of each end, every period within 2% of
their mean, at least 50 mV peak to peak in every period, and a last period
that swings no more than 5% below the first. The bench prints f_300mv_ghz,
f_600mv_ghz and f_900mv_ghz for the levels that oscillate, reaches_target
(1 when the frequency rises through 3.5 GHz between two adjacent levels that
both oscillate) and target_control_v, the level interpolated there. The
driver adds an rshunt of 10 Gohm to the deck, without which ngspice finds no
operating point at ss_cold. The stretch rows ring_low (f_300mv_ghz at most 3.2 GHz), ring_high
(f_900mv_ghz at least 3.8 GHz) and ring_target (reaches_target at least 1)
print the figures at all seven corners, and a goal on each gates its worst
corner.

tests/python/test_vco_ring_bench.py tests the rule of oscillation with cases
just either side of the count of rises, the swing, its decay and the spread
of the periods, a waveform that stops and one that dies away, the crossing of
3.5 GHz with the levels in either order, a falling and a broken range, and
missing runs, nets and paths. It runs the whole driver in ngspice on the
stand-in of tests/cases/vco_standin.spice, whose ring1_p and ring1_n carry a
sine of its phase, and compares the figures with the stand-in's law: no
oscillation at 0.3 V, 3.225 GHz at 0.6 V, 3.975 GHz at 0.9 V and 3.5 GHz at
0.71 V. The same stand-in with a decaying sine gives no frequency.

### 10.4 State

The extracted ring covers its band at all seven corners, but the VCO does not
work yet, because its buffers never switch. The table below gives the ring
bench (section 10.3) on the committed cell, from `signoff sim
signoff/lo_pll.toml vco_ring --corner CORNER` on 2026-12-21, with the current
of vdd (ring, converter, replica and bias) in a 10 ns transient of the same
extraction held at the level that gives 3.5 GHz, taken over its last 6 ns.

| Corner | 0.3 V (GHz) | 0.6 V (GHz) | 0.9 V (GHz) | 3.5 GHz at | Current of vdd at 3.5 GHz |
|---|---|---|---|---|---|
| tt | 2.712 | 3.516 | 4.232 | 0.594 V | 2.10 mA |
| ss_hot | 2.951 | 3.551 | 4.047 | 0.575 V | 2.13 mA |
| ff_cold | 2.046 | 3.220 | 4.211 | 0.685 V | 2.09 mA |
| sf | 2.914 | 3.689 | 4.398 | 0.527 V | 2.06 mA |
| fs | 2.524 | 3.372 | 4.083 | 0.654 V | 2.14 mA |
| ss_cold | 2.642 | 3.359 | 4.045 | 0.662 V | 1.96 mA |
| ff_hot | 3.073 | 3.918 | 4.670 | 0.452 V | 2.17 mA |

The highest frequency at 0.3 V is 3.07 GHz, at ff_hot, and the lowest at 0.9 V
is 4.05 GHz, at ss_cold. With vctrl at VDD the same 10 ns transients gave 4.40
GHz at tt, 4.10 GHz at ss_hot, 4.65 GHz at ff_cold and 4.93 GHz at ff_hot. The
current of vdd at 3.5 GHz is above the 2.0 mA of the core-current goal at six
of the seven corners (signoff/pending). The mean slope from 0.6 to 0.9 V is
3.30 GHz/V at ff_cold, and Kvco itself is measured by the vco bench, which
waits for the buffers.

The pairs are wider and the loads narrower than in the study, so that each
cell's small-signal gain at its balanced point stays above the square root of
2 that four cells need at the least current of the range. In DC operating
points of the schematic on 2026-12-21 the gain at ff_hot is 1.50 at the tail
current of vctrl = 0.3 V, and 1.58 to 1.78 at the other corners. In 100 ns
transients of the extraction with vctrl at 0.6 V and enable rising at 1 ns,
the mean frequency from 60 to 70 ns lay within 0.4% of its value in the
table at tt, ss_hot, ss_cold and ff_hot, while 40 to 50 ns was still up to
1.5% high as the beta multiplier and the threshold loop settled. With enable
low, operating points of the extraction with vctrl at vss and at VDD gave at
most 0.10 uA from vdd and vdd_buffer together at tt and 1.56 uA at
ff_hot.

The ring's swing in the 3.5 GHz runs is 0.40 to 0.50 V peak to peak between
ring1_p and ring1_n, still below the 1.1 V that full switching would give,
and out_p stayed at a rail in 10 ns transients at vctrl = 0.6 V at every
corner. The transients, operating points and DC sweeps of this section other
than the ring bench's own runs were made with scratch decks outside the
repository, on the extracted cell and divider with the bench's loads and
signoff's corner headers.

No buffer tried so far turns such a swing into rail-to-rail clocks at every
corner (doc/vco_study.rst sections 10 and 13). The study's buffers fail at
ss_hot and fs on the schematic, and a buffer that centres its inverters with
a slow loop reached the rails at ff_cold alone. Until the buffers work,
every corner of the vco bench and every corner of the removed-stage fault
would run the whole climb, about 47 core-minutes in all at the cost of tt of
the first drawing, so the bench, its goals and the fault are not in
signoff/lo_pll.toml yet and are listed in signoff/pending. What remains is a
ring that switches fully or a buffer with a duty-cycle loop on its
rail-to-rail outputs, a shorter cell, the core current, Kvco at ff_cold, and
then the bench at every corner with its measured cost.

### 10.5 Fault

tests/faults/removed_vco_stage.patch is a deliberate test bug that sets
stages to 3 in designs/lo_pll.toml. The generator still crosses the last
cell into the first, so the ring keeps one inversion. In the study the
three-cell ring oscillated at none of 0.3, 0.6 and 0.9 V at any corner. The
committed cell with three stages, extracted, showed no oscillation in 10 ns
transients with the ring bench's loads and a kick of 100 uA for 50 ps at
0.3 and 0.9 V at tt, ff_cold and ss_cold, where the cells' gain is highest,
on 2026-12-21.
tests/faults.rs applies every patch under tests/faults to a copy of the
project, rebuilds pllgen where a patch touches its source, and checks that
the patch applies and changes a netlist. The fault joins signoff's faults
with the bench, with fails = "spec:vco_low".

## 11. Sign-off state

`bash .ci/run` on a clean clone of commit 376ee8e, with shared/ beside it and
an empty HOME, held to 2 of the machine's cores by taskset, took 4,596 s
(77 min) of wall time and 138 core-minutes on 2026-12-21. It ran 190 tests,
all passing, printed the sizing report, and ended in SIGNOFF OPEN.
cap_array, nmos_mirror_array, pmos_mirror_array, divider, pfd and ring_vco
pass drc, lvs, pex, lef and rebuilt, the sized file passes rebuilt against a
fresh sizing, the eleven goals (two mirrors, the divider's supply and parked
current, the phase detector's pulse, gain error, frequency sense and parked
current, and the ring's frequency at 0.3 and 0.9 V and its reach of 3.5 GHz)
pass, the faults divider_no_hold, pfd_single_delay and pfd_ref_inverters are
caught, and the copied limits pass lock. The rows bandwidth_model,
phase_margin_model, divider_parked, pfd_path_skew and pfd_reset_delay are
met. The divider's top-frequency goal (section 8.4) and the upper end of the
phase detector's reset-delay window (section 9.4) are not met, and the VCO's
bench, goals and fault wait for its buffers (section 10.4); all are listed
in signoff/pending. Every other row of the specification is open in
signoff/pending, because the blocks that its benches need are not drawn yet.

The 77 minutes are over CI's limit of 60 minutes on 2 cores, and the gap is
listed in signoff/pending. This machine's cores are slower than those of the
earlier records in doc/ci_budget.rst: a clean clone of commit 3a0bab0,
before the crossing corners and the ring bench, took 2,236 s and 125
core-minutes on 6 cores of it that day, about 62 minutes at 2 cores, where
the earlier machine had taken 33 minutes and 58 core-minutes on 2.

## 12. Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| Cargo.toml, src/ | pllgen |
| tech/ | technology files, each rule with its section of the SG13G2 Layout Rules |
| designs/ | the design file, lo_pll.toml, and the sized file that pllgen size writes from it, lo_pll.sized.toml |
| benches/ | ngspice decks and their drivers |
| netlist/, lef/ | generated views, committed and compared with fresh builds by [[rebuilt]] |
| signoff/ | lo_pll.toml, the copied limits, and the pending list |
| tests/cases/ | test inputs written for the project |
| tests/fixtures/ | inputs taken from elsewhere: a vendor's published loop, transcribed with its source |
| tests/python/ | unit tests of the bench drivers, run by tests/bench_scripts.rs |
| tests/faults/ | deliberate test bugs as patches, which signoff's [[fault]] runs apply to a copy |
| doc/ | design_review.rst, the findings of the design review and their status; ci_budget.rst, the measured cost of each bench; vco_study.rst, the VCO's schematic study |
| .ci/run | CI |
