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
(cell cap_array). Every other cell, bench, command and fault is listed as an
open item in signoff/pending, and so is every specification row that is not
met yet.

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
| `pllgen netlist designs/lo_pll.toml` | build/netlist/cap_array.spice |
| `pllgen layout designs/lo_pll.toml` | build/gds/cap_array.gds and build/lef/cap_array.lef |
| `pllgen array SPEC` | a standalone array with its SPICE, GDS and LEF (see tests/cases/array_three_members.toml) |

Every command takes `--out DIR` in place of build/.

## 3. Tools

The project needs the tools below on PATH.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, LEF, rebuilt views, specification) |
| cargo and rustc 1.95 | pllgen |
| IHP SG13G2 kit under $PDK_ROOT | layers, rules and models |
| Magic, netgen, KLayout, ngspice | called by `signoff` |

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

## 5. Sign-off state

`bash .ci/run` on a clean clone of commit 08f97f0, with shared/ beside it, an
empty HOME and 8 cores, took 45 s of wall time on 2026-12-19. It ran 80 tests,
all passing, and ended in SIGNOFF OPEN. cap_array passes drc, lvs, pex, lef and
rebuilt, and the copied limits pass lock. Every specification row is open in
signoff/pending, because no bench exists yet.

## 6. Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| Cargo.toml, src/ | pllgen |
| tech/ | technology files, each rule with its section of the SG13G2 Layout Rules |
| designs/ | the design file |
| netlist/, lef/ | generated views, committed and compared with fresh builds by [[rebuilt]] |
| signoff/ | lo_pll.toml, the copied limits, and the pending list |
| tests/cases/ | test inputs written for the project |
| doc/ | design_review.rst, the findings of the design review and their status |
| .ci/run | CI |
