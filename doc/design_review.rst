.. =============================================================================
.. design_review.rst    design review findings, fixes and their tests
.. =============================================================================

=======================
Design review findings
=======================

This is the project's table of the findings of the design review of the
architecture (R1 to R12), of four cases from a second reading of the
architecture, raised as issue 6 of the project tracker (S1 to S4), and of the
review of the changes after the first landing (R13 to R17). Each finding
is given with its failing case, its severity, the fix taken, the test or run
that covers it and its status. The design review worked its cases by
calculation, small numerical models and short ngspice runs on the models of the
kit, and none of those runs was repeated for this table. Issue 6 is a reading
of the architecture, and nothing in it was simulated. The figures of section 3
were calculated for this table, and no bench was run for it.

The repository builds pllgen's loop model, sizing, fit and lock time, the
loop-filter cap array, the charge pump's mirror arrays, the behavioural loop,
the divider, the phase detector and the ring VCO. No charge pump or bias
exists yet, and the VCO's buffers do not switch, so most findings are still
open.


1. Findings of the design review
================================

The findings of the design review are listed in the table below, with the fix
now in the architecture.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 24 16 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1. Lock edges taken where the loop does not null them
     - A gate on the reference path alone delays it beyond the 50 ps window.
     - Blocks lock_time at every corner.
     - Identical gates of the same polarity are placed on both paths. Lock
       edges are taken at ref_pfd and div_pfd, labelled in the top cell.
     - A pllgen lock test in which edges 60 ps apart must not count as
       locked, and the lock bench.
     - open: the PFD's two enable gates are identical NAND and inverter pairs,
       drawn in mirror with their nets on the same channel tracks, with
       ref_pfd and div_pfd as ports; the pfd bench measures their skew at
       every corner (below 1e-6 ps, README section 9.3) against a binding row
       of 5 ps, with pfd_ref_inverters as its planted case; the lock bench is
       planned
   * - R2. Control-node parasitics left out of the phase margin
     - 60 fF at vctrl lowers the margin at ff_cold from 53.0 to 48.8 deg.
     - phase_margin could pass when it should fail.
     - The loop bench measures the control node on the extracted CP, loop
       filter and VCO input together. The sizing adds the parasitic to C2 and
       keeps C2 above a multiple of it.
     - The loop bench, and a sizing test whose margin moves when the
       parasitic is added.
     - open: the sizing adds each corner's parasitic to C2 and keeps C2 at
       least twice it, and tests/sizing.rs shows a sized loop fall below the
       bound when 60 fF is added; the loop bench is planned
   * - R3. Reference step too small to fit
     - A 0.1% step moves vctrl by 0.9 mV, the size of ripple and solver
       error.
     - Risks the four agreement rows.
     - A 1% step is applied and the fit is made on the edge error sampled
       once per reference cycle. Closed-loop benches run with reltol = 1e-4.
     - Fit tests with ripple added to a known response, and the behavioural
       and step benches.
     - open: pllgen fit with its ripple tests (tests/measure.rs) and the
       behavioural bench (1% step, reltol = 1e-4) run in CI; the step bench is
       planned
   * - R4. A VCO that stops at 0.3 V passes vco_low
     - A ring that starts only at 0.45 V reads 0 GHz at 0.3 V.
     - vco_low could pass when it should fail, and the removed-stage fault
       would be missed.
     - f_low is the lowest frequency at which the VCO oscillates on an upward
       sweep from 0.3 V. A VCO that never oscillates gives no value. The
       removed-stage fault targets vco_low.
     - The vco bench and the removed_vco_stage fault.
     - open: benches/vco.py takes f_low at the first oscillating hold of a
       climb from 0.3 V and prints none where no hold oscillates
       (tests/python/test_vco_bench.py); the bench and the fault join
       signoff once the extracted VCO's buffers reach the rails (README
       section 10.4)
   * - R5. Sized values did not reach the netlist
     - A halved-current patch was ignored or undone, and each view was
       compared with itself.
     - The halved-current fault could be missed and a stale view would never
       be detected.
     - The sizing writes designs/lo_pll.sized.toml, which is committed and
       read by netlist and layout without sizing again. Builds go under
       build/, and [[rebuilt]] compares the committed views with fresh
       builds.
     - The [[rebuilt]] entries, the fault patch test and the
       halved_charge_pump_current fault.
     - open: the sized file is committed, netlist and layout read it without
       sizing again, and [[rebuilt]] compares it with a fresh sizing; the
       fault patch test and the halved_charge_pump_current fault wait for the
       charge pump
   * - R6. Power-down from the running state
     - Enable falls after lock with vctrl charged and the converter drawing
       2 mA.
     - power_down_current could pass on the bench and fail in use.
     - Enable low turns off the bias, converter, buffers and CP, resets the
       divider and PFD, and pulls vctrl to vss. The bench drops enable with
       vctrl at 0.9 V.
     - The power_down bench.
     - open: planned with the power-down bench
   * - R7. Own benches that could not fail
     - A bias that stays off on a slow ramp, or a divider that drops pulses,
       passes CI.
     - Risks lock_time in use.
     - [[goal]] bounds are set on the top frequency of the divider, the
       start-up time of the bias and the PFD pulse width.
     - Those goals, and an own fault for each where it is cheap.
     - open: the divider bench prints the top frequency, the supply and the
       parked current at every corner; the supply (at most 0.7 mA) and parked
       current (at most 1 uA) goals hold in CI, the top-frequency goal (at
       least 6.6 GHz) is not met (4.73 GHz at ss_hot, README section 8.4) and
       is listed in signoff/pending; schematic probes put a first stage fast
       enough at ss_hot over the supply goal at ff_cold while its tail
       current follows a MOS reference, so it waits for a resistor-referenced
       current; the pfd bench's goals (shortest pulse, gain error, frequency
       sense, parked current) and binding rows (path skew, reset delay) hold
       at every corner (README section 9.3), with the faults pfd_single_delay
       and pfd_ref_inverters; the bias goal is planned
   * - R8. Order of work and the open list
     - lo_pll:faults:* hides a fault that catches nothing, and the sizing
       needs tables from later parts.
     - A miss could hide, and CI could not pass.
     - The locked list is narrowed as each part lands. signoff/pending lists
       every unbuilt cell and fault under plan: keys. The sizing uses the
       targets of the design file until the tables exist.
     - The pending items of the signoff run in CI, and sizing tests with
       targets and with a missing named table.
     - closed: the open list is in place, and tests/sizing.rs runs the
       sizing on targets, on a named table and with a missing named table
   * - R9. CI time
     - The closed-loop benches added up to about 485 core-minutes.
     - Blocks CI on any machine.
     - The vctrl preset brings lock near 0.6 us. Closed-loop runs stop 64
       cycles after lock, and jitter comes from open-loop trnoise runs. The
       estimate is about 130 core-minutes.
     - doc/ci_budget.rst and the run time of CI.
     - open: planned with the lock and step benches
   * - R10. Lock time across the spread of Kvco times Icp
     - From vctrl at 0 V a spread of 2.5 takes 5.0 us to lock.
     - Blocks the lock constraint of the sizing and risks lock_time at
       ss_hot.
     - A preset switch holds vctrl at a mid-band voltage for a fixed count of
       reference cycles after the bias starts. The CP current is derived from
       the source of the VCO converter where that narrows the spread.
     - The lock bench at three corners, and the lock estimate of the
       sizing.
     - open: the sizing holds a lock estimate from the preset (0.91 to
       1.08 us from VDD for the sized loop); the lock bench is planned
   * - R11. Output buffers against the current budget
     - The buffers draw about 1.4 mA at ff_cold against 0.8 mA budgeted.
     - Risks supply_current.
     - The budget at ff_cold is 1.4 mA for the buffers and 2.0 mA for the
       VCO core. Each block bench reports its current at every corner.
     - The supply figure of the lock bench and the currents of the block
       benches.
     - open: the VCO's buffers run from a supply port of their own,
       vdd_buffer, so that the vco bench measures them apart; the study's
       buffers draw 1.79 mA at ff_cold on the schematic (doc/vco_study.rst)
   * - R12. Loop filter against the area budget
     - 11.3 pF at an Icp of 4.5 uA takes about 16,000 um2 against 9,000
       budgeted.
     - Risks core_area.
     - The budget is 16,000 um2 for the filter and 24,000 um2 in all. The
       sizing reports the drawn area with dummies, and the Icp ceiling is
       carried into the CP design.
     - The sizing report and the core_area row.
     - open: the sizing reports the drawn area with dummies (20,486 um2 for
       the cap array, R1 and the mirror arrays); core_area waits for the top
       cell

For R9, the measured wall time of CI is recorded in the README, and
doc/ci_budget.rst records each bench's measured cost as it lands. The design
review leaves one point of R9 open, because on a 2-core machine CI would still
exceed 60 minutes.


2. Cases from a second reading
==============================

The table below lists the four cases of issue 6. Each Fix cell states the rule
that the planned part must keep. The cases bear on sections 3, 4.1 and 7.2 of
the architecture (S1), sections 4.5, 5.2 and 7.2 (S2), sections 4.3 and 7.2
(S3), and sections 2, 4.6 and 7.2 (S4).

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 24 16 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1. No check of the output clock
     - At ss_hot the outputs swing only 0.3 to 0.8 V, or one sticks, and every
       row still passes.
     - The multiplier could receive no usable clock with every row met.
     - At every corner, at 3.5 GHz into 50 fF, out_p and out_n must each
       cross 10% and 90% of VDD in every cycle, in opposite phase. The lock
       run must count 32 output cycles in every reference cycle.
     - A [[goal]] on the output swing at every corner, and the output cycle
       count of the lock bench.
     - open: benches/vco.py prints swing_ok by this rule, with its tests;
       the extracted buffers do not swing yet (README section 10.4), and
       plan:goal:output_swing stays in signoff/pending
   * - S2. Jitter bench without the noise of R1
     - The thermal noise of R1 alone gives about 3.2 ps rms at an Icp of
       5 uA.
     - rms_jitter could pass when it should fail.
     - The jitter bench must inject the noise of R1 and of the bias. The
       sizing must hold a jitter bound before the VCO study. Kvco is lowered
       by a VCO bias that compensates the corner spread, because this jitter
       grows with Kvco / Icp and, at a fixed bandwidth, the filter area with
       Kvco x Icp.
     - The jitter bench with R1 and bias noise, and a sizing test of the
       jitter bound against the calculation of section 3.
     - open: the sizing holds the jitter target with R1's noise by this
       calculation (tests/loop_model.rs gives 3.26 ps at 5 uA and
       4.9 GHz/V); the VCO study's compensated converter gives a Kvco of
       2.07 to 3.30 GHz/V on the schematic (doc/vco_study.rst); the jitter
       bench is not built yet, listed as plan:jitter:r1_noise in
       signoff/pending
   * - S3. Power-down bench too short for floating nodes
     - A divider node held only by charge drifts to mid-rail after some
       15 us, while the bench spans about 120 ns.
     - power_down_current could pass on the bench and fail in use.
     - Every dynamic node must be driven to a rail while enable is low. The
       power-down current must come from a DC operating point at every
       corner, for both parked clock levels.
     - The power_down bench as a DC operating point at every corner, with the
       clocks parked high and low.
     - open: the divider holds every node that stores state at a rail while
       enable is low, and its bench takes the parked current from a DC operating point
       with the clock parked high and low at every corner, with the
       divider_no_hold fault as its planted case; the PFD is built from
       static gates only, so that every node is driven to a rail while
       enable is low, and its bench takes the parked current from four DC
       operating points (ref and div each parked low and high) at every
       corner; the top cell stays listed as plan:power_down:dynamic_nodes in
       signoff/pending
   * - S4. Charge-pump mismatch sampled at tt only
     - An amplifier offset of 6 mV (3 sigma) at ss_hot, near the edge of
       triode, costs about 6%.
     - cp_mismatch could pass at tt and fail at ss_hot.
     - The 30 mismatch samples must run at every corner, and the CP must be
       sized for the mean + 3 sigma result at ss_hot.
     - The locked row cp_mismatch, which names all five corners, so that
       signoff runs its 30 fixed-seed samples at each corner.
     - open: the row itself now samples every corner. lo_pll:spec:cp_mismatch
       stays in signoff/pending until the charge pump is drawn.

Note that rms_jitter is a stretch row, held at tt only. S4 changed the locked
row and not its limit. A row with samples and no list of corners is sampled at
tt alone, so cp_mismatch now names all five corners, and section 2 of the
architecture samples mismatch at each of them. The charge pump must still be
sized for the mean + 3 sigma result at ss_hot.


3. Findings of the review of the changes
========================================

The findings below come from the review of the changes after the first
landing, in the shared design review.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 24 16 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R13. The half-period delay is not the loop's dynamics
     - The delayed continuous gain gives 55.2 deg where the sampled loop has
       61.2 deg.
     - Blocks phase_margin_model and phase_margin_transistor.
     - The delayed margin stays the bound; predictions compared with
       simulations come from the sampled model, and the fit uses it.
     - tests/loop_model.rs (the sampled model against an event-driven time
       simulation, and a fit of that simulation), and the behavioural bench.
     - open: met for the behavioural loop (phase_margin_model at 0.07 deg);
       the step bench uses the same fit when it lands
   * - R14. The halved-current fault at a high Icp
     - At 40 uA and a spread of 1.5 the halved loop keeps 51.7 deg.
     - The specification's fault could go uncaught.
     - The jitter target yields to the binding rows and to the faults; the
       report shows the halved margin; no constraint is added to make the
       fault fail.
     - The sizing report and tests/sizing.rs.
     - open: halved, ff_cold falls to 47.97 deg at 3.0 GHz/V but keeps
       50 deg above about 3.59 GHz/V, which the extracted ring's mean slope
       of 3.61 GHz/V exceeds; the fault waits for Kvco, the charge pump and
       the loop bench
   * - R15. Resistor corners against the VCO's compensation
     - A Vth / R converter current moves with rppd in the sense of the MOS
       spread.
     - vco_low, vco_high and lock_time.
     - The VCO study runs resistor and capacitor corners.
     - The vco bench and the study's tables.
     - open: the ring bench finds the extracted ring covering 3.2 to
       3.8 GHz from vctrl = 0.3 to 0.9 V at all seven corners, after ss_cold
       and ff_hot showed the converter's temperature drift; the vco bench
       waits for the buffers
   * - R16. A stopped current-mode ring in power-down
     - A CMOS stage at its threshold draws 11 to 40 uA.
     - power_down_current at every corner.
     - Every stage that makes CMOS levels is gated by enable.
     - A parked-current goal on the VCO and the power_down bench.
     - open: planned with the VCO
   * - R17. Lock-run length and mismatch runs against CI time
     - A lock run reaches signoff's 30-minute limit at ss_hot.
     - lock_time could time out.
     - The lock run stops at detection, and each bench's minutes is set to
       its measured cost.
     - doc/ci_budget.rst and the run time of CI.
     - open: doc/ci_budget.rst records the mirror and behavioural benches;
       the lock bench is planned


4. Calculations
===============

The figures of issue 6 were recalculated in Python from the values that the
issue and the architecture give. The results are compared in the table below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Quantity
     - Calculated
     - Issue 6
   * - Kvco = 3.5 GHz x ln(2.3) / 0.6 V
     - 4.9 GHz/V
     - 4.9 GHz/V
   * - Phase variance from R1, 4 pi^2 k T N Kvco / Icp at T = 300 K, N = 32
       and Icp = 5 uA
     - 0.0051 rad^2
     - 0.0051 rad^2
   * - RMS phase from R1
     - 0.071 rad
     - not given
   * - RMS jitter from R1 at 3.5 GHz
     - 3.2 ps
     - 3.3 ps
   * - Icp for 2 ps from R1 alone
     - 13 uA
     - 13 uA
   * - Filter capacitance at that Icp (2.5 pF per uA)
     - 33 pF
     - 33 pF
   * - PLL area at that Icp
     - 54,000 um2
     - 52,000 um2
   * - Drift of a 3 fF node by 0.6 V at 0.1 nA (S3)
     - 18 us
     - 15 us
   * - Simulated span of a 2-minute bench at 1 s per ns (S3)
     - 120 ns
     - 120 ns
   * - Current error of a 6 mV offset with gds near I / 0.1 V (S4)
     - 6%
     - 6%
   * - Current error of a 6 mV offset with gds near I / 1 V (S4)
     - 0.6%
     - 0.6%

With Kvco = 3.5 GHz x ln(2.3) / 0.6 V = 4.9 GHz/V, the phase variance from
the thermal noise of R1 is 4 pi^2 k T N Kvco / Icp, independent of the loop
bandwidth. At T = 300 K, N = 32 and Icp = 5 uA it is 0.0051 rad^2, or 3.2 ps
rms at 3.5 GHz, above the 2 ps limit of the stretch row rms_jitter.

The jitter differs from issue 6. A calculation with Kvco unrounded gives
3.24 ps, which is 3.2 ps to two figures, while issue 6 gives 3.3 ps. The 3.3 ps
follows when Kvco is rounded to 4.9 GHz/V before use (3.26 ps).

The variance is the one-sided noise density of R1, 4 k T R1, integrated through
the closed loop. A numerical integration of that noise through the loop of
section 5.1 of the architecture, without the sampling delay, gave 0.0051 rad^2
for R1 and C1 varied by a factor of 4 and with C2 added. The result depends on
Kvco, Icp and N, and not on the bandwidth, so a larger filter alone does not
lower it.

The PLL area at 13 uA is found by scaling the filter from 16,000 um2 at 11.3 pF
(the design review, R12) to 33 pF, with the rest of the 24,000 um2 budget
unchanged. This gives about 54,000 um2 against the 52,000 um2 of issue 6. Both
figures exceed the 50,000 um2 limit of core_area.

The drift time of S3 is 3 fF x 0.6 V / 0.1 nA. It comes out at 18 us against
the 15 us of issue 6, which is the same order and far beyond the 120 ns span
of the bench. The S4 figures agree with issue 6. At ss_hot the error from the
offset alone is above the 5% limit of cp_mismatch before any mirror mismatch is
added.


5. Status
=========

A finding leaves "open" only when the test that covers it lands in CI. A test
that exists in the repository but is not run by CI does not close a finding.
When a part lands, its rows here name the test that now covers them, and its
plan: keys leave signoff/pending. No finding is closed by easing a limit,
because the limits of the specification are locked (the architecture, section
3).
