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

At present pllgen has its foundation and draws the loop filter's cap array
(cell cap_array) and the charge pump's two current-mirror arrays (cells
nmos_mirror_array and pmos_mirror_array). Every other cell, bench, command and
fault is listed as an open item in signoff/pending, and so is every
specification row that is not met yet.

## 2. Commands

The two commands below build and check the project. `make check` is the test
command that CI calls.

| Command | What it does |
|---|---|
| `make` | builds pllgen and writes every view under build/ (build/netlist, build/gds, build/lef) |
| `make check` | runs `cargo test`, rebuilds the views and runs `signoff run signoff/lo_pll.toml` |
| `make update-views` | copies fresh netlists and LEF over the committed netlist/ and lef/, after a design change |

pllgen itself has the commands below. Each writes nothing when it fails, and
each generated text file names the command that wrote it in its first line.
After the files, each command prints every array member's centroid, in unit
pitches from the array centre.

| Command | Output |
|---|---|
| `pllgen netlist designs/lo_pll.toml` | build/netlist/CELL.spice for cap_array, nmos_mirror_array and pmos_mirror_array |
| `pllgen layout designs/lo_pll.toml` | build/gds/CELL.gds and build/lef/CELL.lef for the same cells |
| `pllgen array SPEC` | a standalone array of caps or MOS units with its SPICE, GDS and LEF (see tests/cases/array_three_members.toml and tests/cases/mirror_unequal.toml) |

Every command takes `--out DIR` in place of build/.

## 3. Tools

The project needs the tools below on PATH.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, LEF, rebuilt views, specification) |
| cargo and rustc 1.95 | pllgen |
| IHP SG13G2 kit under $PDK_ROOT | layers, rules and models |
| Magic, netgen, KLayout, ngspice | called by `signoff` |
| python3 (3.11 or later) | the mirror bench's driver, benches/mirror.py |

Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, which is the state of
the project while blocks are still missing. The specification's rows hold at
each of the five corners unless a row names fewer. Mismatch is sampled with 30
fixed seeds at each of the five corners, because the row cp_mismatch names them
all.

pllgen uses the crates gds21, lef21, clap, serde, toml and chrono (chrono gives
every GDS a fixed date, so that the same design always gives the same file).

## 4. Cap array

The loop filter's C1 and C2 share one common-centroid array of 12 um x 12 um
cap_cmim units. C1 has 46 units and C2 has 3, placed in point-symmetric pairs on
a 7 x 7 grid with C2 at the centre, inside one ring of 32 dummies. Every bottom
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
calculation (1.5 fF/um2 of area and 0.04 fF/um of perimeter, 217.92 fF a unit)
with the netlist that `signoff extract` writes.

| Figure | Hand calculation | Extracted |
|---|---|---|
| C1, to every other net | 10,024 fF | 10,212 fF (+1.9%) |
| C2, to every other net | 653.8 fF | 678.4 fF (+3.8%) |
| Coupling c1 to c2 | | 14.8 fF |
| Area | | 14,079 um2 |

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

## 5. Mirror arrays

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

The unit sizes and counts in designs/lo_pll.toml are listed below.

| Array | Unit (w, l, ng) | Units a member | Grid with dummies | Area |
|---|---|---|---|---|
| nmos_mirror_array | 8 um, 8 um, 2 | 4 | 5 x 6 | 2,631 um2 |
| pmos_mirror_array | 8 um, 2 um, 2 | 4 | 4 x 6 | 773 um2 |

The 5% of cp_mismatch is shared in root-sum-square between the NMOS mirror
(2%), the PMOS mirror (2%) and the error amplifier's offset with the switches
(4.1%). Each mirror is held to its 2% by a goal in signoff/lo_pll.toml on the
mirror bench, benches/mirror.sp, which benches/mirror.py runs on the extracted
array at each corner. The first member is diode-connected and fed 5 uA a unit,
and every other member's drain is held at the gate's voltage, so that the
ratio shows matching alone. The driver runs the deck once with the corner's
models and once for each of 30 fixed seeds (1 to 30) with the corner's mismatch
section of the kit's MOS library. It prints each member's current, its ratio
error against its unit count, gm / Id of the input, and the largest |mean| +
3 sigma of the ratio error over the members.

The arrays are sized by the sigma that Pelgrom's law expects, and not by one
draw of 30 seeds. The sigma of 30 samples moves by about 13% (one standard
deviation) from draw to draw. A change of bus pitch alone, which left every
device as it was, moved one NMOS figure from 1.61% to 1.89%. With gm / Id at
ff_cold (13.6 / V for the NMOS, 12.2 / V for the PMOS) Pelgrom's law expects a
sigma of 0.47% for the NMOS and 0.48% for the PMOS, or 1.41% and 1.43% for
3 sigma.

The table below comes from `signoff run signoff/lo_pll.toml` on 2026-12-20
(mirror_nmos and mirror_pmos, 30 seeds at each corner, worst member).

| Corner | NMOS sigma | NMOS mean + 3 sigma | PMOS sigma | PMOS mean + 3 sigma |
|---|---|---|---|---|
| tt | 0.41% | 1.31% | 0.42% | 1.37% |
| ss_hot | 0.34% | 1.08% | 0.37% | 1.22% |
| ff_cold | 0.52% | 1.67% | 0.48% | 1.59% |
| sf | 0.41% | 1.30% | 0.42% | 1.38% |
| fs | 0.41% | 1.32% | 0.42% | 1.37% |

ff_cold is the worst corner, because gm / Id of the units is highest there
(13.6 / V for the NMOS against 8.9 / V at ss_hot). Smaller NMOS units were
run first, on the same bench and seeds. Units of 4 um, 2 um and 2 fingers
reached 5.8% at ff_cold, and units of 6 um, 6 um and 2 fingers 2.10%. Units of
8 um, 6 um and 2 fingers gave the 1.61% and 1.89% above, against 1.81% that
Pelgrom's law expects. Units of 8 um, 6 um and one finger were refused by LU.b
(21.9 um from the ring). The NMOS unit is kept at W / L = 1 because its drain
must work down to 0.3 V. A probe with the kit's models, outside the project,
gave a saturation voltage of 0.195 V at ss_hot for W / L = 1.5 at 5 uA, and a
narrower unit raises it.

The arrays take 3,404 um2 together, more than the 1,500 um2 that the area
budget of the architecture gives the whole charge pump.

`cargo test --test mirror_bench -- --nocapture` compares the bench at tt with
two hand calculations. Each output carries 20.000 uA against 20 uA from the
unit counts. Pelgrom's law with the kit's constants (3.9 and 2.2 mV um for the
threshold, 0.5% and 0.33% um for the mobility, NMOS and PMOS) and the bench's
gm / Id gives the ratio's sigma below.

| Member | Pelgrom | 30 seeds |
|---|---|---|
| NMOS replica | 0.372% | 0.409% |
| NMOS output | 0.372% | 0.406% |
| PMOS output | 0.411% | 0.417% |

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

## 6. Sign-off state

`bash .ci/run` on a clean clone of commit f36e666, with shared/ beside it, an
empty HOME and 8 cores, took 119 s of wall time on 2026-12-20. It ran 94 tests,
all passing, and ended in SIGNOFF OPEN. cap_array, nmos_mirror_array and
pmos_mirror_array pass drc, lvs, pex, lef and rebuilt, the two mirror goals
pass, and the copied limits pass lock. Every row of the specification is open
in signoff/pending, because the blocks that its benches need are not drawn yet.

## 7. Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| Cargo.toml, src/ | pllgen |
| tech/ | technology files, each rule with its section of the SG13G2 Layout Rules |
| designs/ | the design file |
| benches/ | ngspice decks and their drivers |
| netlist/, lef/ | generated views, committed and compared with fresh builds by [[rebuilt]] |
| signoff/ | lo_pll.toml, the copied limits, and the pending list |
| tests/cases/ | test inputs written for the project |
| tests/python/ | unit tests of the bench drivers, run by tests/bench_scripts.rs |
| doc/ | design_review.rst, the findings of the design review and their status |
| .ci/run | CI |
