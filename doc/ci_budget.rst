.. =============================================================================
.. ci_budget.rst    measured cost of the benches and of CI
.. =============================================================================

=========
CI budget
=========

CI must end within 60 minutes. Each bench's cost is measured here as it lands
and replaces the estimate of section 7.2 of the architecture. A closed-loop
bench of the extracted PLL is bounded by simulated time, and its ``minutes``
in signoff/lo_pll.toml is set from its measured cost.


1. Benches
==========

The costs below come from ``signoff run signoff/lo_pll.toml`` on 2026-12-20 on
an 8-core machine. Each is the span between the first and the last file of the
run's folder under build/signoff/lo_pll/spec, while the 11 runs of the spec
group shared the 8 cores, so each figure is close to one core's time.

.. list-table::
   :header-rows: 1
   :widths: 20 30 14 14 22

   * - Bench
     - Run
     - Corners
     - Cost a corner
     - Estimate in the architecture
   * - mirror_nmos
     - nominal and 30 mismatch seeds of the extracted NMOS mirror array
     - all five
     - 36 to 55 s
     - not estimated
   * - mirror_pmos
     - the same for the PMOS mirror array
     - all five
     - 34 to 40 s
     - not estimated
   * - behavioural
     - behavioural loop on the extracted cap array, 1% reference step,
       about 3.8 us simulated with a 3 ps largest time step, and the fit
     - tt
     - 63 s
     - 1 min
   * - divider
     - 7 bisection trials of the extracted divider between 2 and 12 GHz, the
       supply at 3.5 and 1.75 GHz, and two DC operating points
     - all five
     - 163 to 179 s
     - not estimated
   * - pfd
     - one transient of 79.3 ns through eight phase errors at a 2 ps largest
       step, two runs of 302 ns at 20 ps, four DC operating points
     - all five
     - 76 to 81 s
     - not estimated
   * - vco_ring
     - three transients of 7 ns of the extracted ring_vco and divider at a
       3 ps largest step, vctrl held at 0.3, 0.6 and 0.9 V
     - all seven
     - 84 to 87 s
     - not estimated

The mirror and behavioural figures come from the run before the divider
joined, whose spec group took 70 s of wall time and whose whole run took 75 s.
The divider's come from the run of 2026-12-20 that section 8.3 of the README
names, whose spec group took 206 s of wall time. That run took 6 min 39 s of
wall time and 32.5 core-minutes in all, of which the fault divider_no_hold took
192 s of wall time, because it rebuilds the views and runs the divider bench
again at every corner (about 14 core-minutes).

The phase detector's figures come from the CI run on 2 cores named below,
where each corner's folder under build/signoff/lo_pll/spec/pfd spans 76 to
81 s. Its two planted faults each rebuild the views and run the bench again
at every corner, so the phase detector adds about 20 core-minutes to a whole
run, and tests/pfd_bench.rs adds one corner (80 s in that run) to
``cargo test``.

``cargo test`` took 3 min 42 s of wall time and 7.4 core-minutes on the same
machine. Its longest test, tests/divider_bench.rs, draws the divider and runs
``signoff sim`` on it at tt, about 150 to 180 s of one core.

CI on a clean clone held to 2 cores by taskset (section 11 of the README) took
32 min 54 s of wall time and 58.1 core-minutes in all, against 26 min and 42.5
core-minutes before the phase detector joined. Its spec group took 681 s and
its three faults 898 s, and its longest test binaries were
tests/divider_bench.rs (145 s) and tests/pfd_bench.rs (80 s). With the VCO's
cell, tests and fault patch (commit fd24f52, 8 cores, 2026-12-20), CI took
23 min of wall time and 62.4 core-minutes of CPU (user and system, by
``time``); its spec group took 371 s and its three faults 571 s. Held to 2
cores by taskset, CI of commit ed9120d took 32 min 38 s of wall time and
57.6 core-minutes; its spec group took 616 s and its three faults 820 s.

On 2026-12-21 a machine with slower cores ran CI. Held to 2 of its cores by
taskset, CI of commit 376ee8e took 76 min 36 s of wall time and 138
core-minutes (user and system, by the shell's ``times``); its spec group took
1,708 s and its three faults 1,524 s, and its longest test binaries were
tests/divider_bench.rs (360 s), tests/faults.rs (345 s), tests/pfd_bench.rs
(182 s) and tests/bench_scripts.rs (146 s). On 6 of its cores on the same
day, CI of commit 3a0bab0 (before the crossing corners and the ring bench)
took 37 min 16 s and 125 core-minutes, with tests/divider_bench.rs at 288 s,
so the cores run the same benches at about half the speed of the earlier
machine. CI at 2 cores of this machine is over the 60-minute limit, and
signoff/pending lists the gap.

The vco_ring figures are the wall times of ``signoff sim signoff/lo_pll.toml
vco_ring --corner tt`` and ``--corner ss_cold`` on 2026-12-21, each run alone
on the 8-core machine, so each is one core's time. In ``make signoff`` on the
same day, with the spec group sharing the 8 cores, each corner's folder under
build/signoff/lo_pll/spec/vco_ring spanned 95 to 115 s. At all seven corners
the bench adds about 10 to 12 core-minutes to a whole run. It has no planted
fault of its own.

The vco bench is not in signoff/lo_pll.toml yet (README section 10.4). Its
one run so far, ``signoff sim signoff/lo_pll.toml vco --corner tt`` on
2026-12-20 on the first drawing of ring_vco and the divider, extracted, climbed the whole staircase
of 61 holds without an oscillation at out_p and took 4 min 39 s of one core,
while other runs shared the machine. At that cost the bench and the
removed-stage fault would add about 47 core-minutes to a whole run, which is
why both wait for buffers that reach the rails. A healthy ring stops the
climb at its first oscillating hold and costs about 31 holds of 2.5 ns in all.

Two tests came with the VCO. The whole-bench test of
tests/python/test_vco_bench.py runs both control scripts on a behavioural
stand-in with the committed divider in about 42 s of one core. tests/faults.rs
applies the four patches under tests/faults to copies of the project and
rebuilds pllgen for the three that touch its source; it took 48 to 59 s of
wall time and about 3.2 core-minutes on the 8-core machine.

``pllgen size designs/lo_pll.toml`` takes about 5 s of one core in the dev
build, which CI runs once in ``make views`` and several times in cargo test.


2. Whole runs
=============

The wall time of CI on a clean clone is recorded in section 11 of the README
with the commit that it ran. The closed-loop benches (loop, lock, step and
jitter) are not built yet, and they dominate the architecture's estimate of
190 core-minutes.
