# ==============================================================================
# test_vco_bench.py    figures of the ring VCO bench's driver
# ==============================================================================

import contextlib
import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import vco  # noqa: E402
from vco import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
VDD = 1.2
STEP = 2e-12

DESIGN = """
[design]
name = "lo_pll"

[loop]
reference = "109.375 MHz"
modulus   = 32

[ring_vco]
cell        = "ring_vco"
output_load = "50 fF"
"""


def square(frequency, start, stop, phase=0.0, step=STEP, high=VDD, low=0.0):
    """A trapezoid wave of the frequency from start to stop, with edges of a
    tenth of a period, and zero outside."""
    times, values = [], []
    count = int(round((stop - start) / step))
    for index in range(count + 1):
        time = start + index * step
        fraction = (frequency * (time - start) + phase) % 1.0
        if fraction < 0.1:
            level = fraction / 0.1
        elif fraction < 0.5:
            level = 1.0
        elif fraction < 0.6:
            level = 1.0 - (fraction - 0.5) / 0.1
        else:
            level = 0.0
        times.append(time)
        values.append(low + (high - low) * level if frequency > 0 else low)
    return times, values


def ringing(frequency, start, stop, amplitude, decay, growth_start=None, step=STEP):
    """A sine about VDD / 2 whose amplitude decays from the kick at start, and
    from growth_start on grows to the rails and clips there."""
    times, values = [], []
    count = int(round((stop - start) / step))
    for index in range(count + 1):
        time = start + index * step
        size = amplitude * math.exp(-(time - start) / decay)
        if growth_start is not None and time >= growth_start:
            size += 0.01 * math.exp((time - growth_start) / 0.1e-9)
        level = VDD / 2 + size * math.sin(2 * math.pi * frequency * (time - start))
        times.append(time)
        values.append(min(VDD, max(0.0, level)))
    return times, values


# ------------------------------------------------------------------------------
# Oscillation
# ------------------------------------------------------------------------------

class Oscillation(unittest.TestCase):
    def test_steady_square_wave_gives_its_frequency(self):
        times, values = square(3.1e9, 0, 3e-9)
        frequency = vco.oscillation(times, values, (1e-9, 3e-9), VDD)
        self.assertAlmostEqual(frequency / 3.1e9, 1.0, places=5)

    def test_too_few_periods_in_the_window_is_no_oscillation(self):
        # 1.4 GHz gives 2.8 periods in the 2 ns window, under MIN_PERIODS
        times, values = square(1.4e9, 0, 3e-9)
        self.assertIsNone(vco.oscillation(times, values, (1e-9, 3e-9), VDD))

    def test_just_enough_periods_is_an_oscillation(self):
        times, values = square(2.2e9, 0, 3e-9)
        self.assertIsNotNone(vco.oscillation(times, values, (1e-9, 3e-9), VDD))

    def test_partial_swing_is_no_oscillation(self):
        times, values = square(3e9, 0, 3e-9, high=1.0, low=0.2)
        self.assertIsNone(vco.oscillation(times, values, (1e-9, 3e-9), VDD))

    def test_swing_just_inside_the_bound_is_an_oscillation(self):
        times, values = square(3e9, 0, 3e-9, high=1.09, low=0.11)
        self.assertIsNotNone(vco.oscillation(times, values, (1e-9, 3e-9), VDD))

    def test_swing_just_outside_the_bound_is_no_oscillation(self):
        times, values = square(3e9, 0, 3e-9, high=1.07, low=0.0)
        self.assertIsNone(vco.oscillation(times, values, (1e-9, 3e-9), VDD))

    def test_waveform_that_stops_is_no_oscillation(self):
        times, values = square(3e9, 0, 2.2e-9)
        rest_times = [2.2e-9 + (index + 1) * STEP for index in range(400)]
        times, values = times + rest_times, values + [0.0] * len(rest_times)
        self.assertIsNone(vco.oscillation(times, values, (1e-9, 3e-9), VDD))

    def test_waveform_that_starts_late_in_the_window_is_no_oscillation(self):
        times, values = square(3e9, 1.8e-9, 3e-9)
        early = [index * STEP for index in range(900)]
        self.assertIsNone(vco.oscillation(early + times, [0.0] * 900 + values, (1e-9, 3e-9), VDD))

    def test_irregular_periods_are_no_oscillation(self):
        first_times, first = square(3e9, 0, 2e-9)
        second_times, second = square(3.3e9, 2e-9 + STEP, 3e-9)
        self.assertIsNone(vco.oscillation(first_times + second_times, first + second, (1e-9, 3e-9), VDD))

    def test_kick_that_dies_away_is_no_oscillation(self):
        times, values = ringing(3e9, 0, 3e-9, amplitude=0.7, decay=0.2e-9)
        self.assertIsNone(vco.oscillation(times, values, (1e-9, 3e-9), VDD))

    def test_oscillation_that_starts_after_the_kick_has_died_is_found(self):
        times, values = ringing(3e9, 0, 3e-9, amplitude=0.7, decay=0.1e-9, growth_start=0.6e-9)
        frequency = vco.oscillation(times, values, (1e-9, 3e-9), VDD)
        self.assertIsNotNone(frequency)
        self.assertAlmostEqual(frequency / 3e9, 1.0, places=3)

    def test_frequency_against_falling_edges(self):
        # Second method: the mean period between falling edges
        times, values = square(3.37e9, 0, 3e-9, phase=0.3)
        falls = [edge for edge in vco.falling_edges(times, values, VDD / 2) if 1e-9 <= edge <= 3e-9]
        by_falls = (len(falls) - 1) / (falls[-1] - falls[0])
        self.assertAlmostEqual(vco.oscillation(times, values, (1e-9, 3e-9), VDD) / by_falls, 1.0, places=5)


class FirstOscillating(unittest.TestCase):
    def test_first_one_that_oscillates(self):
        self.assertEqual(vco.first_oscillating([None, None, 3.0e9, 2.9e9]), (2, 3.0e9))

    def test_first_not_least_in_both_orders(self):
        self.assertEqual(vco.first_oscillating([None, 3.1e9, 2.9e9]), (1, 3.1e9))
        self.assertEqual(vco.first_oscillating([None, 2.9e9, 3.1e9]), (1, 2.9e9))

    def test_none_that_oscillates(self):
        self.assertIsNone(vco.first_oscillating([None] * 61))


# ------------------------------------------------------------------------------
# Control at the target and gain
# ------------------------------------------------------------------------------

class Crossing(unittest.TestCase):
    def test_interpolates_between_neighbours(self):
        points = [(400, 3.0e9), (450, 3.2e9), (500, 3.6e9)]
        self.assertAlmostEqual(vco.crossing_level(points, 3.5e9), 487.5)

    def test_skips_points_that_do_not_oscillate(self):
        points = [(350, None), (400, 3.0e9), (450, None), (500, 4.0e9)]
        self.assertAlmostEqual(vco.crossing_level(points, 3.5e9), 450.0)

    def test_first_rise_through_the_target(self):
        points = [(400, 3.4e9), (450, 3.6e9), (500, 3.4e9), (550, 3.8e9)]
        self.assertAlmostEqual(vco.crossing_level(points, 3.5e9), 425.0)

    def test_order_of_the_points_does_not_matter(self):
        points = [(500, 3.6e9), (400, 3.0e9), (450, 3.2e9)]
        self.assertAlmostEqual(vco.crossing_level(points, 3.5e9), 487.5)

    def test_target_outside_the_range(self):
        self.assertIsNone(vco.crossing_level([(300, 3.6e9), (900, 4.5e9)], 3.5e9))
        self.assertIsNone(vco.crossing_level([(300, 2.6e9), (900, 3.4e9)], 3.5e9))
        self.assertIsNone(vco.crossing_level([], 3.5e9))


class Gain(unittest.TestCase):
    def test_slope_in_ghz_per_volt(self):
        # 50 MHz over 20 mV, so not 0.25 per 0.1 V nor 15.7 in rad/s
        self.assertAlmostEqual(vco.gain(3.475e9, 3.525e9, 10), 2.5)

    def test_sense_follows_the_order(self):
        self.assertAlmostEqual(vco.gain(3.525e9, 3.475e9, 10), -2.5)

    def test_a_side_that_does_not_oscillate(self):
        with self.assertRaises(BenchError):
            vco.gain(None, 3.5e9, 10)
        with self.assertRaises(BenchError):
            vco.gain(3.5e9, None, 10)

    def test_zero_offset(self):
        with self.assertRaises(BenchError):
            vco.gain(3.4e9, 3.6e9, 0)


# ------------------------------------------------------------------------------
# Divider, swing and current
# ------------------------------------------------------------------------------

def clock_and_divider(modulus, counts, period=0.2e-9, start=1e-9):
    """Clock rises every period, and a divider rise after each count of them."""
    clock = [start + index * period for index in range(sum(counts) + modulus)]
    divider, index = [start + 0.05e-9], 0
    for count in counts:
        index += count
        divider.append(clock[index] + 0.05e-9)
    return clock, divider


class DividerCheck(unittest.TestCase):
    def test_exact_modulus_in_every_period(self):
        clock, divider = clock_and_divider(32, [32, 32])
        self.assertEqual(vco.divider_ok(clock, divider, 32, (0, 1)), 1)

    def test_one_period_too_long(self):
        clock, divider = clock_and_divider(32, [32, 33])
        self.assertEqual(vco.divider_ok(clock, divider, 32, (0, 1)), 0)

    def test_one_period_too_short(self):
        clock, divider = clock_and_divider(32, [31, 32])
        self.assertEqual(vco.divider_ok(clock, divider, 32, (0, 1)), 0)

    def test_fewer_than_two_periods(self):
        clock, divider = clock_and_divider(32, [32])
        self.assertEqual(vco.divider_ok(clock, divider, 32, (0, 1)), 0)

    def test_edges_outside_the_span_do_not_count(self):
        clock, divider = clock_and_divider(32, [33, 32, 32])
        self.assertEqual(vco.divider_ok(clock, divider, 32, (divider[1] - 1e-12, 1)), 1)


class Swing(unittest.TestCase):
    def test_opposite_phases_at_full_swing(self):
        times, positive = square(3.5e9, 0, 3e-9)
        _, negative = square(3.5e9, 0, 3e-9, phase=0.5)
        self.assertEqual(vco.swing_ok(times, positive, negative, (1e-9, 3e-9), VDD), 1)

    def test_in_phase(self):
        times, positive = square(3.5e9, 0, 3e-9)
        self.assertEqual(vco.swing_ok(times, positive, positive, (1e-9, 3e-9), VDD), 0)

    def test_one_output_short_of_a_rail(self):
        times, positive = square(3.5e9, 0, 3e-9)
        _, negative = square(3.5e9, 0, 3e-9, phase=0.5, high=1.0)
        self.assertEqual(vco.swing_ok(times, positive, negative, (1e-9, 3e-9), VDD), 0)
        self.assertEqual(vco.swing_ok(times, negative, positive, (1e-9, 3e-9), VDD), 0)

    def test_no_oscillation(self):
        times = [index * STEP for index in range(1501)]
        self.assertEqual(vco.swing_ok(times, [0.0] * 1501, [VDD] * 1501, (1e-9, 3e-9), VDD), 0)


class Current(unittest.TestCase):
    def test_supply_reads_positive(self):
        times = [0, 1e-9, 2e-9]
        self.assertAlmostEqual(vco.mean_current(times, [-1e-3, -1e-3, -1e-3], (0.5e-9, 1.5e-9)), 1e-3)

    def test_mean_of_a_ramp_over_part_of_a_step(self):
        times = [0, 1e-9, 2e-9]
        self.assertAlmostEqual(vco.mean_current(times, [0, -2e-3, -2e-3], (0.5e-9, 1.5e-9)), 1.75e-3)

    def test_span_outside_the_run(self):
        with self.assertRaises(BenchError):
            vco.mean_current([0, 1e-9], [-1e-3, -1e-3], (0.5e-9, 2e-9))


# ------------------------------------------------------------------------------
# Inputs and the control script
# ------------------------------------------------------------------------------

class Inputs(unittest.TestCase):
    def test_design_values(self):
        target, modulus, load = vco.design_values(DESIGN)
        self.assertAlmostEqual(target, 3.5e9)
        self.assertEqual(modulus, 32)
        self.assertAlmostEqual(load, 50e-15)

    def test_missing_vco_table(self):
        with self.assertRaises(BenchError):
            vco.design_values(DESIGN.split("[ring_vco]")[0])

    def test_garbled_load(self):
        with self.assertRaises(BenchError):
            vco.design_values(DESIGN.replace('"50 fF"', '"fifty fF"'))

    def test_garbled_modulus(self):
        with self.assertRaises(BenchError):
            vco.design_values(DESIGN.replace("modulus   = 32", 'modulus   = "32"'))

    def test_garbled_file(self):
        with self.assertRaises(BenchError):
            vco.design_values("[loop\n")

    def test_kick_on_the_first_cell(self):
        lines = vco.kick_lines("X1 ring1_p ring2_n vss vss sg13_lv_nmos\nX2 ring1_n ring2_p vss vss sg13_lv_nmos\n")
        self.assertIn("Ikick_p 0 xvco.ring1_p", lines)
        self.assertIn("Ikick_n xvco.ring1_n 0", lines)

    def test_kick_needs_both_nets(self):
        with self.assertRaises(BenchError):
            vco.kick_lines("X1 ring1_p ring2_n vss vss sg13_lv_nmos\nX2 ring1_nx vss vss vss sg13_lv_nmos\n")


class Control(unittest.TestCase):
    def test_staircase_holds(self):
        text = vco.staircase_control(VDD, "staircase.txt", ["v(out_p)"])
        self.assertIn(f"repeat {len(vco.STAIRCASE)}", text)
        self.assertEqual(len(vco.STAIRCASE), 61)
        self.assertEqual(text.count("alter vctrl dc = 0."), len(vco.POINTS))
        self.assertIn(f"alter vctrl dc = {VDD:.6f}", text)
        self.assertIn(f"let pause = {2 * vco.HOLD:.9e}", text)

    def test_result_found(self):
        self.assertEqual(vco.staircase_result("staircase_steps = 4\nstaircase_found = 1\n"), (4, True))

    def test_result_through_the_whole_staircase(self):
        self.assertEqual(vco.staircase_result("staircase_steps = 61\nstaircase_found = 0\n"), (61, False))

    def test_result_that_stopped_without_an_oscillation(self):
        with self.assertRaises(BenchError):
            vco.staircase_result("staircase_steps = 12\nstaircase_found = 0\n")

    def test_garbled_or_missing_result(self):
        for log in ["staircase_steps = 4\n", "staircase_steps = four\nstaircase_found = 1\n",
                    "staircase_steps = 62\nstaircase_found = 1\n", "staircase_steps = 0\nstaircase_found = 1\n",
                    "staircase_steps = 4\nstaircase_found = 2\n"]:
            with self.subTest(log=log), self.assertRaises(BenchError):
                vco.staircase_result(log)


# ------------------------------------------------------------------------------
# Whole bench on a stand-in
# ------------------------------------------------------------------------------

def standin_figures(module, standin):
    """What the bench driver module prints, as names and text values, when
    its main runs in ngspice at tt on the stand-in with the committed
    divider."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "init").mkdir()
        osdi = "\n".join(f"osdi {path}" for path in sorted((pdk / "osdi").glob("*.osdi")))
        (folder / "init" / ".spiceinit").write_text(f"set num_threads=1\n{osdi}\n")
        models = pdk / "models"
        (folder / "header.spice").write_text(
            f".lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerRES.lib res_typ\n"
            f".lib {models}/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n")
        (folder / "cells.spice").write_text((ROOT / "netlist" / "divider.spice").read_text() + standin)
        (folder / "run").mkdir()
        (folder / "design.toml").write_text(DESIGN)
        environment = dict(
            os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
            SIGNOFF_DIR=str(folder / "run"), SIGNOFF_VDD="1.2", SPICE_USERINIT_DIR=str(folder / "init"))
        output = io.StringIO()
        with mock.patch.object(module, "DESIGN", folder / "design.toml"), \
                mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(output):
            module.main(environment)
    return dict(line.split(" = ") for line in output.getvalue().splitlines())


@unittest.skipUnless(shutil.which("ngspice"), "ngspice runs the whole bench")
class WholeBench(unittest.TestCase):
    """The driver and both control scripts in ngspice on the behavioural
    stand-in of tests/cases/vco_standin.spice with the committed divider."""

    def test_figures_of_the_stand_in(self):
        figures = standin_figures(vco, (ROOT / "tests" / "cases" / "vco_standin.spice").read_text())
        self.assertAlmostEqual(float(figures["f_low_ghz"]), 2.6, places=3)
        self.assertAlmostEqual(float(figures["f_low_control_v"]), 0.35)
        self.assertAlmostEqual(float(figures["f_high_ghz"]), 3.975, places=3)
        self.assertAlmostEqual(float(figures["f_top_ghz"]), 4.725, places=3)
        self.assertEqual(figures["divider_ok"], "1")
        self.assertAlmostEqual(float(figures["kvco_ghz_per_v"]), 2.5, delta=0.025)
        self.assertAlmostEqual(float(figures["control_v"]), 0.71)
        self.assertAlmostEqual(float(figures["core_ma"]), 1.2, places=3)
        self.assertAlmostEqual(float(figures["buffer_ma"]), 0.6, places=3)
        self.assertEqual(figures["swing_ok"], "1")
        self.assertAlmostEqual(float(figures["parked_ua"]), 1800, places=0)
        for label, level in [("m20", 0.69), ("m10", 0.70), ("p10", 0.72), ("p20", 0.73)]:
            self.assertAlmostEqual(float(figures[f"f_{label}mv_ghz"]), 2.6 + 2.5 * (level - 0.35), places=3)


if __name__ == "__main__":
    unittest.main()
