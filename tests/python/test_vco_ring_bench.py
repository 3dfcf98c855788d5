# ==============================================================================
# test_vco_ring_bench.py    figures of the ring frequency bench's driver
# ==============================================================================

import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import vco_ring  # noqa: E402
from test_vco_bench import standin_figures  # noqa: E402
from vco_ring import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
STEP = 2e-12
SPAN = vco_ring.WINDOW
END = vco_ring.LENGTH
MIDDLE = (SPAN[0] + SPAN[1]) / 2
TARGET = 3.5e9


def sine(frequency, stop, swing, final_swing=None, phase=0.0, step=STEP):
    """Times and the difference of a differential sine from 0 to stop, its
    peak-to-peak swing moving linearly from swing to final_swing."""
    final_swing = swing if final_swing is None else final_swing
    times, values = [], []
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        size = swing + (final_swing - swing) * time / stop
        times.append(time)
        values.append(size / 2 * math.sin(2 * math.pi * (frequency * time + phase)))
    return times, values


def pieces(segments, step=STEP):
    """Times and the difference of a differential sine whose phase runs on
    without a break through segments of (end time, frequency, peak-to-peak
    swing), from 0 to the last end time."""
    times, values = [], []
    phase, time, index = 0.0, 0.0, 0
    for end, frequency, swing in segments:
        while time <= end + step / 2:
            times.append(time)
            values.append(swing / 2 * math.sin(2 * math.pi * phase))
            phase += frequency * step
            index += 1
            time = index * step
    return times, values


# ------------------------------------------------------------------------------
# Oscillation
# ------------------------------------------------------------------------------

class Oscillation(unittest.TestCase):
    def test_steady_sine_gives_its_frequency(self):
        times, values = sine(3.3e9, END, 0.4)
        self.assertAlmostEqual(vco_ring.oscillation(times, values, SPAN) / 3.3e9, 1.0, places=5)

    def test_frequency_against_falling_zero_crossings(self):
        # Second method: the mean period between falling crossings of zero
        times, values = sine(2.71e9, END, 0.4, phase=0.37)
        falls = [time for index, time in enumerate(times[1:], start=1)
                 if values[index - 1] > 0 >= values[index] and SPAN[0] <= time <= SPAN[1]]
        by_falls = (len(falls) - 1) / (falls[-1] - falls[0])
        self.assertAlmostEqual(vco_ring.oscillation(times, values, SPAN) / by_falls, 1.0, places=3)

    def test_too_few_periods_in_the_window_is_no_oscillation(self):
        # 1.1 GHz rises at 4.55, 5.45 and 6.36 ns in the window of 4 to 7 ns,
        # one rise short of MIN_PERIODS + 1
        times, values = sine(1.1e9, END, 0.4)
        self.assertIsNone(vco_ring.oscillation(times, values, SPAN))

    def test_just_enough_periods_is_an_oscillation(self):
        # 1.3 GHz rises at 4.62, 5.38, 6.15 and 6.92 ns
        times, values = sine(1.3e9, END, 0.4)
        self.assertAlmostEqual(vco_ring.oscillation(times, values, SPAN) / 1.3e9, 1.0, places=4)

    def test_swing_just_above_the_bound_is_an_oscillation(self):
        times, values = sine(3e9, END, vco_ring.MIN_SWING * 1.02)
        self.assertIsNotNone(vco_ring.oscillation(times, values, SPAN))

    def test_swing_just_below_the_bound_is_no_oscillation(self):
        times, values = sine(3e9, END, vco_ring.MIN_SWING * 0.98)
        self.assertIsNone(vco_ring.oscillation(times, values, SPAN))

    def test_decay_just_inside_the_bound_is_an_oscillation(self):
        # The last period in the window swings 4% less than the first
        times, values = pieces([(MIDDLE, 3e9, 0.3), (END, 3e9, 0.3 * 0.96)])
        self.assertIsNotNone(vco_ring.oscillation(times, values, SPAN))

    def test_decay_just_past_the_bound_is_no_oscillation(self):
        times, values = pieces([(MIDDLE, 3e9, 0.3), (END, 3e9, 0.3 * 0.94)])
        self.assertIsNone(vco_ring.oscillation(times, values, SPAN))

    def test_growing_swing_is_an_oscillation(self):
        times, values = sine(3e9, END, 0.06, 0.4)
        self.assertIsNotNone(vco_ring.oscillation(times, values, SPAN))

    def test_kick_that_dies_away_is_no_oscillation(self):
        times, values = sine(3.6e9, END, 0.02)
        values = [value * math.exp(-time / 3e-9) * 40 for time, value in zip(times, values)]
        self.assertIsNone(vco_ring.oscillation(times, values, SPAN))

    def test_waveform_that_stops_is_no_oscillation(self):
        times, values = sine(3e9, END, 0.4)
        values = [value if time < MIDDLE else 0.0 for time, value in zip(times, values)]
        self.assertIsNone(vco_ring.oscillation(times, values, SPAN))

    def test_periods_just_past_the_regularity_bound_are_no_oscillation(self):
        # Half the window at each frequency puts each period about 2.5% from
        # their mean
        times, values = pieces([(MIDDLE, 3e9, 0.4), (END, 3e9 * 1.05, 0.4)])
        self.assertIsNone(vco_ring.oscillation(times, values, SPAN))

    def test_periods_just_inside_the_regularity_bound_are_an_oscillation(self):
        # About 1.5% from their mean
        times, values = pieces([(MIDDLE, 3e9, 0.4), (END, 3e9 * 1.03, 0.4)])
        self.assertIsNotNone(vco_ring.oscillation(times, values, SPAN))


# ------------------------------------------------------------------------------
# Reaching the target
# ------------------------------------------------------------------------------

class Target(unittest.TestCase):
    def test_rise_through_the_target_between_adjacent_levels(self):
        points = [(300, 2.7e9), (600, 3.4e9), (900, 4.2e9)]
        self.assertEqual(vco_ring.reaches(points, TARGET), 1)
        self.assertAlmostEqual(vco_ring.crossing(points, TARGET), 0.6 + 0.1 / 0.8 * 0.3)

    def test_levels_in_either_order_give_the_same_answer(self):
        points = [(900, 4.2e9), (300, 2.7e9), (600, 3.4e9)]
        self.assertEqual(vco_ring.reaches(points, TARGET), 1)
        self.assertAlmostEqual(vco_ring.crossing(points, TARGET), 0.6375)

    def test_range_wholly_above_the_target_does_not_reach_it(self):
        self.assertEqual(vco_ring.reaches([(300, 3.81e9), (600, 4.6e9), (900, 5.33e9)], TARGET), 0)

    def test_range_wholly_below_the_target_does_not_reach_it(self):
        points = [(300, 1.57e9), (600, 2.5e9), (900, 3.31e9)]
        self.assertEqual(vco_ring.reaches(points, TARGET), 0)
        self.assertIsNone(vco_ring.crossing(points, TARGET))

    def test_falling_frequency_does_not_reach_the_target(self):
        self.assertEqual(vco_ring.reaches([(300, 4.2e9), (600, 3.4e9), (900, 2.7e9)], TARGET), 0)

    def test_target_just_inside_and_just_outside_the_range(self):
        self.assertEqual(vco_ring.reaches([(300, 2.7e9), (600, 3.1e9), (900, 3.5e9)], TARGET), 1)
        self.assertEqual(vco_ring.reaches([(300, 2.7e9), (600, 3.1e9), (900, 3.499e9)], TARGET), 0)
        self.assertAlmostEqual(vco_ring.crossing([(300, 2.7e9), (600, 3.1e9), (900, 3.5e9)], TARGET), 0.9)

    def test_flat_range_at_the_target_gives_its_lower_level(self):
        points = [(300, 3.5e9), (600, 3.5e9), (900, 4.2e9)]
        self.assertEqual(vco_ring.reaches(points, TARGET), 1)
        self.assertAlmostEqual(vco_ring.crossing(points, TARGET), 0.3)

    def test_level_without_oscillation_breaks_the_range(self):
        points = [(300, 2.7e9), (600, None), (900, 4.2e9)]
        self.assertEqual(vco_ring.reaches(points, TARGET), 0)
        self.assertIsNone(vco_ring.crossing(points, TARGET))


# ------------------------------------------------------------------------------
# Runs and inputs
# ------------------------------------------------------------------------------

class Runs(unittest.TestCase):
    def run_of(self, frequency, stop=END):
        times, values = sine(frequency, stop, 0.4)
        return times, [value / 2 for value in values], [-value / 2 for value in values]

    def test_figures_of_three_runs(self):
        runs = {300: self.run_of(2.7e9), 600: self.run_of(3.4e9), 900: self.run_of(4.2e9)}
        found = vco_ring.figures(runs, TARGET)
        self.assertAlmostEqual(found["f_300mv_ghz"], 2.7, places=4)
        self.assertAlmostEqual(found["f_600mv_ghz"], 3.4, places=4)
        self.assertAlmostEqual(found["f_900mv_ghz"], 4.2, places=4)
        self.assertEqual(found["reaches_target"], 1)
        self.assertAlmostEqual(found["target_control_v"], 0.6375, places=3)

    def test_level_without_oscillation_prints_no_frequency(self):
        times = self.run_of(2.7e9)[0]
        runs = {300: (times, [0.9] * len(times), [0.9] * len(times)), 600: self.run_of(3.4e9), 900: self.run_of(4.2e9)}
        found = vco_ring.figures(runs, TARGET)
        self.assertNotIn("f_300mv_ghz", found)
        self.assertEqual(found["reaches_target"], 1)

    def test_missing_run_is_refused(self):
        with self.assertRaises(BenchError):
            vco_ring.figures({300: self.run_of(2.7e9), 900: self.run_of(4.2e9)}, TARGET)

    def test_short_run_is_refused(self):
        runs = {300: self.run_of(2.7e9), 600: self.run_of(3.4e9, stop=END - 1e-9), 900: self.run_of(4.2e9)}
        with self.assertRaises(BenchError):
            vco_ring.figures(runs, TARGET)

    def test_netlist_without_the_kicked_nets_is_refused(self):
        with self.assertRaises(BenchError):
            vco_ring.kick_lines(".subckt ring_vco a b\nX1 ring1_pp ring1_n vss vss sg13_lv_nmos\n.ends\n")

    def test_control_runs_every_level_once(self):
        control = vco_ring.control()
        for level in vco_ring.LEVELS:
            self.assertEqual(control.count(f"alter vctrl dc = {level / 1000:.6f}"), 1)
            self.assertEqual(control.count(f"wrdata {vco_ring.waves_name(level)} "), 1)
        self.assertEqual(control.count("tran "), len(vco_ring.LEVELS))

    def test_missing_signoff_paths_are_refused(self):
        with self.assertRaises(BenchError):
            vco_ring.main({"SIGNOFF_DIR": "/tmp"})


# ------------------------------------------------------------------------------
# Whole bench on a stand-in
# ------------------------------------------------------------------------------

class WholeBench(unittest.TestCase):
    """The driver and its control script in ngspice on the behavioural
    stand-in of tests/cases/vco_standin.spice with the committed divider."""

    def test_figures_of_the_stand_in(self):
        # The stand-in's law: 2.6 GHz + 2.5 GHz/V x (vctrl - 0.35 V) above
        # 0.345 V, so no oscillation at 0.3 V
        figures = standin_figures(vco_ring, (ROOT / "tests" / "cases" / "vco_standin.spice").read_text())
        self.assertNotIn("f_300mv_ghz", figures)
        self.assertAlmostEqual(float(figures["f_600mv_ghz"]), 3.225, places=3)
        self.assertAlmostEqual(float(figures["f_900mv_ghz"]), 3.975, places=3)
        self.assertEqual(figures["reaches_target"], "1")
        self.assertAlmostEqual(float(figures["target_control_v"]), 0.71, places=3)

    def test_ring_that_dies_away_gives_no_frequency(self):
        standin = (ROOT / "tests" / "cases" / "vco_standin.spice").read_text()
        old = "0.2*sin("
        self.assertEqual(standin.count(old), 2)
        figures = standin_figures(vco_ring, standin.replace(old, "0.2*exp(-time/1e-9)*sin("))
        self.assertEqual(set(figures), {"reaches_target"})
        self.assertEqual(figures["reaches_target"], "0")


if __name__ == "__main__":
    unittest.main()
