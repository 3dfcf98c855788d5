# ==============================================================================
# test_divider_bench.py    figures of the divider bench's driver
# ==============================================================================

import contextlib
import io
import os
import stat
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import divider  # noqa: E402
from divider import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
MODULUS = 32
PERIOD = 1 / 3.5e9
RESOLUTION = (divider.TOP_GHZ - divider.BOTTOM_GHZ) / 2 ** divider.STEPS

DESIGN = """
[design]
name = "lo_pll"

[loop]
reference = "109.375 MHz"
modulus   = 32
"""

NETLIST = """* divider
.subckt divider clk_p clk_n enable div vdd vss
X1 clk_p q1 vdd vss tspc
.ends
"""

# Stands in for ngspice: it reads the deck, and writes the waveforms of an
# exact divider by 32 up to FAKE_TOP_GHZ on a grid of a tenth of the input
# period, or prints the parked current. FAKE_MODE breaks the run on purpose.
FAKE_NGSPICE = r'''#!{python}
import math, os, re, sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
mode = os.environ.get("FAKE_MODE", "")
if mode == "exit":
    sys.exit(1)
if mode == "error":
    print("Error: unknown subckt: divider")
if re.search(r"^op$", deck, re.MULTILINE):
    high = re.search(r"^Vsource_p source_p 0 dc \{{vdd\}}$", deck, re.MULTILINE)
    print("i(vdivider) = " + ("-2.5e-09" if high else "1.5e-09"))
    sys.exit(0)
if mode == "silent":
    sys.exit(0)

stop = float(re.search(r"^tran \S+ (\S+) 0 \S+$", deck, re.MULTILINE).group(1))
waves = re.search(r"^wrdata (\S+)", deck, re.MULTILINE).group(1)
period = float(re.search(r"^Vsource_p source_p 0 pulse\(.* (\S+)\)$", deck, re.MULTILINE).group(1))
divides = 1 / period <= float(os.environ["FAKE_TOP_GHZ"]) * 1e9
if mode == "short":
    stop /= 2

step = period / 10
first = 10 * math.ceil(0.5e-9 / step / 10) + 33
lines = ["time v(clk_p) v(div) i(vdivider)"]
count = int(stop / step)
for index in range(count + 1):
    time = stop if index == count else index * step
    clock = 0.0 if mode == "flat" else 1.2 * (index % 10 < 5)
    output = 1.2 * (divides and index >= first and (index - first) // 160 % 2 == 0)
    lines.append(f"{{time:.12e}} {{clock}} {{output}} -1e-04")
Path(waves).write_text("\n".join(lines) + "\n")
'''


# ------------------------------------------------------------------------------
# Edge helpers
# ------------------------------------------------------------------------------

def clock_edges(count, period=PERIOD):
    return [k * period for k in range(count)]


def output_edges(gaps, start=0.9e-9, period=PERIOD):
    """Output edges from start, each gap in input periods after the last."""
    edges = [start]
    for gap in gaps:
        edges.append(edges[-1] + gap * period)
    return edges


def executable(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

class Inputs(unittest.TestCase):
    def test_modulus_from_the_design(self):
        self.assertEqual(divider.design_modulus(DESIGN), MODULUS)

    def test_modulus_of_the_project(self):
        self.assertEqual(divider.design_modulus((ROOT / "designs" / "lo_pll.toml").read_text()), MODULUS)

    def test_missing_or_garbled_modulus_fails(self):
        for text in [
            "",
            DESIGN.replace("modulus   = 32\n", ""),
            DESIGN.replace("[loop]", "[lop]"),
            DESIGN.replace("[loop]", "[loop"),
            DESIGN.replace("= 32", '= "32"'),
            DESIGN.replace("= 32", "= 32.0"),
            DESIGN.replace("= 32", "= true"),
            DESIGN.replace("= 32", "= 1"),
            DESIGN.replace("= 32", "= -32"),
            "loop = 32\n",
        ]:
            with self.subTest(text=text), self.assertRaises(BenchError):
                divider.design_modulus(text)

    def test_least_modulus_passes(self):
        self.assertEqual(divider.design_modulus(DESIGN.replace("= 32", "= 2")), 2)

    def test_ports_mapped_by_name_in_the_netlist_order(self):
        ports = divider.subckt_ports(NETLIST, "divider")
        self.assertEqual(divider.divider_line(ports), "Xdivider clk_p clk_n enable div vdd_divider 0 divider")
        self.assertEqual(
            divider.divider_line(["vss", "div", "vdd", "clk_n", "enable", "clk_p"]),
            "Xdivider 0 div vdd_divider clk_n enable clk_p divider",
        )

    def test_missing_unknown_or_repeated_ports_fail(self):
        for ports in [
            ["clk_p", "clk_n", "div", "vdd", "vss"],
            ["clk_p", "clk_n", "enable", "div", "vdd", "vss", "sub"],
            ["clk_p", "clk_n", "enable", "div", "vdd", "vss", "div"],
            ["clk", "clk_n", "enable", "div", "vdd", "vss"],
        ]:
            with self.subTest(ports=ports), self.assertRaises(BenchError):
                divider.divider_line(ports)

    def test_netlist_without_the_subckt_fails(self):
        for text in ["", NETLIST.replace("divider", "divider2"), "X1 clk_p clk_n enable div vdd vss divider\n"]:
            with self.subTest(text=text), self.assertRaises(BenchError):
                divider.subckt_ports(text, "divider")

    def test_supply_voltage(self):
        self.assertEqual(divider.supply_voltage({"SIGNOFF_VDD": "1.14"}), 1.14)
        for text in [None, "", "1.2 V", "zero", "0", "-1.2", "nan", "1e3"]:
            environment = {} if text is None else {"SIGNOFF_VDD": text}
            with self.subTest(text=text), self.assertRaises(BenchError):
                divider.supply_voltage(environment)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

class Deck(unittest.TestCase):
    TEMPLATE = (ROOT / "benches" / "divider.sp").read_text()

    def test_template_is_filled_completely(self):
        line = divider.divider_line(divider.subckt_ports(NETLIST, "divider"))
        for sources, enable, run in [
            (divider.clock_sources(3.5e9), divider.enable_rising(), divider.transient_lines(3.5e9, 32, "w.txt")),
            (divider.parked_sources("high"), "dc 0", "op\nprint i(vdivider)"),
        ]:
            text = divider.deck(self.TEMPLATE, "/h.spice", "/n.spice", line, sources, enable, run)
            self.assertTrue(text.startswith("* divider.sp "))
            self.assertNotIn("@", text)
            self.assertIn(f"\n{line}\n", text)
            self.assertIn(f"\nVsource_n source_n 0 {sources[1]}\n", text)
            self.assertIn(f"\n{run}\n", text)

    def test_unfilled_marker_fails(self):
        with self.assertRaises(BenchError):
            divider.fill(self.TEMPLATE, {"HEADER": "/h.spice"})

    def test_clock_edge_is_a_tenth_of_the_period_up_to_20_ps(self):
        self.assertAlmostEqual(divider.clock_edge(1 / 2e9), 20e-12, delta=1e-18)
        self.assertAlmostEqual(divider.clock_edge(1 / 5e9), 20e-12, delta=1e-18)
        self.assertAlmostEqual(divider.clock_edge(1 / 5.01e9), 0.1 / 5.01e9, delta=1e-18)
        self.assertAlmostEqual(divider.clock_edge(1 / 12e9), 0.1 / 12e9, delta=1e-18)

    def test_clock_sources_are_complementary(self):
        positive, negative = divider.clock_sources(4e9)
        self.assertEqual(positive, "pulse(0 {vdd} 0 2.000000e-11 2.000000e-11 1.050000e-10 2.500000e-10)")
        self.assertEqual(negative, "pulse({vdd} 0 0 2.000000e-11 2.000000e-11 1.050000e-10 2.500000e-10)")

    def test_parked_sources(self):
        self.assertEqual(divider.parked_sources("high"), ("dc {vdd}", "dc 0"))
        self.assertEqual(divider.parked_sources("low"), ("dc 0", "dc {vdd}"))
        with self.assertRaises(BenchError):
            divider.parked_sources("middle")

    def test_run_holds_six_output_periods_after_enable(self):
        stop = divider.stop_time(4e9, 32)
        self.assertAlmostEqual(stop, 0.5e-9 + 6 * 8e-9 + 1e-9, delta=1e-18)
        self.assertEqual(
            divider.transient_lines(4e9, 32, "trial1.txt"),
            f"tran 6.250000e-12 {stop:.6e} 0 6.250000e-12\nwrdata trial1.txt v(clk_p) v(div) i(vdivider)",
        )


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

class Waveforms(unittest.TestCase):
    TEXT = (
        " time            v(clk_p)        v(div)          i(vdivider)    \n"
        " 0.00000000e+00  0.00000000e+00  6.46e-08 -8.4e-10 \n"
        " 1.00000000e-12  1.20000000e+00  1.20e+00 -2.5e-04 \n"
        " 1.00000000e-12  1.10000000e+00  1.10e+00 -2.4e-04 \n"
    )

    def test_columns_are_read_and_time_may_stand_still(self):
        times, clock, output, current = divider.waveforms(self.TEXT)
        self.assertEqual(times, [0.0, 1e-12, 1e-12])
        self.assertEqual(clock, [0.0, 1.2, 1.1])
        self.assertEqual(output, [6.46e-08, 1.2, 1.1])
        self.assertEqual(current, [-8.4e-10, -2.5e-04, -2.4e-04])

    def test_garbled_waveforms_fail(self):
        lines = self.TEXT.splitlines()
        for text in [
            "",
            "\n".join(lines[1:]),
            self.TEXT.replace("i(vdivider)", "i(vbench)"),
            self.TEXT.replace("v(div) ", ""),
            self.TEXT + " 2e-12 1.2 1.2\n",
            self.TEXT + " 2e-12 1.2 1.2 -1e-4 0\n",
            self.TEXT + " 2e-12 1.2 high -1e-4\n",
            self.TEXT + " 2e-12 1.2 nan -1e-4\n",
            self.TEXT + " 0.5e-12 1.2 1.2 -1e-4\n",
            "\n".join(lines[:2]),
        ]:
            with self.subTest(text=text), self.assertRaises(BenchError):
                divider.waveforms(text)

    def test_clock_must_swing_at_its_frequency(self):
        edges = clock_edges(200)
        divider.check_clock([0.0, 1.2], edges, 3.5e9, 1.2)
        for clock, found, frequency in [
            ([0.2, 1.2], edges, 3.5e9),
            ([0.0, 1.0], edges, 3.5e9),
            ([0.0, 1.2], edges, 3.6e9),
            ([0.0, 1.2], edges[::2], 3.5e9),
            ([0.0, 1.2], edges[:1], 3.5e9),
        ]:
            with self.subTest(clock=clock, edges=len(found), frequency=frequency), self.assertRaises(BenchError):
                divider.check_clock(clock, found, frequency, 1.2)


# ------------------------------------------------------------------------------
# Division
# ------------------------------------------------------------------------------

class Division(unittest.TestCase):
    def test_exactly_the_modulus_in_every_period_passes(self):
        self.assertIsNone(divider.division_fault(clock_edges(200), output_edges([16, 32, 32, 32, 32]), MODULUS))

    def test_one_edge_less_or_more_fails(self):
        for gaps, count in [([16, 31, 32, 32, 32], 31), ([16, 32, 32, 33, 32], 33), ([16, 32, 32, 32, 31], 31)]:
            with self.subTest(gaps=gaps):
                fault = divider.division_fault(clock_edges(200), output_edges(gaps), MODULUS)
                self.assertIn(f"holds {count} rising edges", fault)

    def test_three_measured_periods_fail(self):
        fault = divider.division_fault(clock_edges(200), output_edges([16, 32, 32, 32]), MODULUS)
        self.assertIn("3 whole output periods", fault)

    def test_the_first_edge_after_enable_and_earlier_edges_are_not_measured(self):
        edges = [0.2e-9] + output_edges([5, 32, 32, 32, 32])
        self.assertIsNone(divider.division_fault(clock_edges(200), edges, MODULUS))

    def test_output_edge_on_a_clock_edge_counts_it_once(self):
        edges = [k * 32 * PERIOD for k in range(1, 7)]
        self.assertIsNone(divider.division_fault(clock_edges(200), edges, MODULUS))

    def test_output_frequency_from_the_measured_periods(self):
        frequency = divider.output_frequency(output_edges([16, 32, 32, 32, 32, 40]))
        self.assertAlmostEqual(frequency, 3.5e9 / 32, delta=1e-3)
        with self.assertRaises(BenchError):
            divider.output_frequency([0.9e-9])


class Search(unittest.TestCase):
    def search(self, threshold):
        tried = []

        def divides(ghz):
            tried.append(ghz)
            return ghz <= threshold

        return divider.highest_passing(divides), tried

    def test_threshold_within_the_resolution_in_the_fixed_count(self):
        for threshold in [2.1, 3.5, 7.3, 7.0, 11.9]:
            with self.subTest(threshold=threshold):
                found, tried = self.search(threshold)
                self.assertLessEqual(found, threshold)
                self.assertGreater(found, threshold - RESOLUTION)
                self.assertEqual(len(tried), divider.STEPS)
                self.assertEqual(tried[0], 7.0)

    def test_failing_bottom_gives_zero(self):
        found, tried = self.search(1.9)
        self.assertEqual(found, 0.0)
        self.assertEqual(len(tried), divider.STEPS + 1)
        self.assertEqual(tried[-1], divider.BOTTOM_GHZ)

    def test_passing_bottom_under_every_failing_step(self):
        found, tried = self.search(2.0)
        self.assertEqual(found, divider.BOTTOM_GHZ)
        self.assertEqual(len(tried), divider.STEPS + 1)

    def test_top_when_all_pass(self):
        found, tried = self.search(100.0)
        self.assertEqual(found, divider.TOP_GHZ)
        self.assertEqual(tried[-1], divider.TOP_GHZ)
        self.assertEqual(len(tried), divider.STEPS + 1)

    def test_failing_top_over_every_passing_step(self):
        found, tried = self.search(11.99)
        self.assertEqual(found, divider.TOP_GHZ - RESOLUTION)
        self.assertEqual(len(tried), divider.STEPS + 1)


# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

class Currents(unittest.TestCase):
    # One output period of 32 input periods is 1 ns at 32 GHz, so the window
    # runs from 3.5 to 5.5 ns. There the current ramps from -0.5 mA to -1 mA
    # by 3.6 ns, holds -1 mA to 4.5 ns and steps to -3 mA: (0.075 + 0.9 + 3) pC
    # over 2 ns is 1.9875 mA.
    TIMES = [0.0, 3.4e-9, 3.6e-9, 4.5e-9, 4.5e-9, 5.5e-9, 6.5e-9]
    CURRENT = [0.0, 0.0, -1e-3, -1e-3, -3e-3, -3e-3, 0.0]

    def test_mean_over_whole_periods_against_a_hand_calculation(self):
        start, end = divider.supply_window(32e9, 32)
        self.assertAlmostEqual(start, 3.5e-9, delta=1e-21)
        self.assertAlmostEqual(end, 5.5e-9, delta=1e-21)
        drawn = divider.supply_current(self.TIMES, self.CURRENT, 32e9, 32)
        self.assertAlmostEqual(drawn, 1.9875e-3, delta=1e-12)

    def test_mean_of_a_constant_and_a_ramp(self):
        self.assertAlmostEqual(divider.mean_between([0, 1, 2], [2.0, 2.0, 2.0], 0.25, 1.75), 2.0)
        self.assertAlmostEqual(divider.mean_between([0, 2], [0.0, 4.0], 0.5, 1.5), 2.0)

    def test_window_outside_the_run_fails(self):
        for start, end in [(-1.0, 1.0), (1.0, 3.0), (1.0, 1.0), (1.5, 1.0)]:
            with self.subTest(start=start, end=end), self.assertRaises(BenchError):
                divider.mean_between([0, 1, 2], [1.0, 1.0, 1.0], start, end)

    def test_a_run_too_short_for_the_window_fails(self):
        with self.assertRaises(BenchError):
            divider.supply_current(self.TIMES[:5], self.CURRENT[:5], 32e9, 32)

    def test_a_supply_that_draws_nothing_fails(self):
        for current in [[0.0] * 7, [1e-3] * 7]:
            with self.subTest(current=current), self.assertRaises(BenchError):
                divider.supply_current(self.TIMES, current, 32e9, 32)

    def test_larger_parked_current_in_either_order(self):
        for high, low, larger in [(-2e-9, -1e-9, 2e-3), (-1e-9, -2e-9, 2e-3), (3e-9, -5e-9, 5e-3)]:
            with self.subTest(high=high, low=low):
                figures = divider.parked_figures(high, low)
                self.assertAlmostEqual(figures["parked_high_ua"], abs(high) * 1e6, delta=1e-15)
                self.assertAlmostEqual(figures["parked_low_ua"], abs(low) * 1e6, delta=1e-15)
                self.assertAlmostEqual(figures["parked_ua"], larger, delta=1e-15)

    def test_printed_current(self):
        self.assertEqual(divider.printed_current("No. of Data Rows : 1\ni(vdivider) = -8.45594e-10\n"), -8.45594e-10)
        for log in ["", "i(vdivider) = -1e-9\ni(vdivider) = -1e-9\n", "i(vdivider) = nan\n", "i(vdivider) = -1e-9x\n"]:
            with self.subTest(log=log), self.assertRaises(BenchError):
                divider.printed_current(log)


# ------------------------------------------------------------------------------
# Driver with a stand-in ngspice
# ------------------------------------------------------------------------------

class Driver(unittest.TestCase):
    def setUp(self):
        directory = tempfile.TemporaryDirectory()
        self.addCleanup(directory.cleanup)
        self.folder = Path(directory.name)
        tools = self.folder / "tools"
        tools.mkdir()
        executable(tools, "ngspice", FAKE_NGSPICE.format(python=sys.executable))
        (self.folder / "header.spice").write_text(".param vdd = 1.2\n")
        (self.folder / "divider.spice").write_text(NETLIST)
        self.environment = {
            "SIGNOFF_HEADER": str(self.folder / "header.spice"),
            "SIGNOFF_NETLIST": str(self.folder / "divider.spice"),
            "SIGNOFF_DIR": str(self.folder),
            "SIGNOFF_VDD": "1.2",
            "PATH": f"{tools}{os.pathsep}{os.environ['PATH']}",
        }

    def run_driver(self, top_ghz, mode=""):
        environment = dict(self.environment, FAKE_TOP_GHZ=str(top_ghz), FAKE_MODE=mode)
        printed, said = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(printed), \
                contextlib.redirect_stderr(said):
            try:
                divider.main(environment)
            finally:
                self.printed, self.said = printed.getvalue(), said.getvalue()
        figures = {}
        for line in self.printed.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return figures

    def test_figures_of_an_exact_divider(self):
        figures = self.run_driver(7.3)
        self.assertLessEqual(figures["f_max_ghz"], 7.3)
        self.assertGreater(figures["f_max_ghz"], 7.3 - RESOLUTION)
        self.assertAlmostEqual(figures["supply_ma"], 0.1, delta=1e-9)
        self.assertAlmostEqual(figures["output_mhz"], 109.375, delta=1e-3)
        self.assertEqual(figures["input_ghz"], 3.5)
        self.assertEqual(figures["parked_high_ua"], 0.0025)
        self.assertEqual(figures["parked_low_ua"], 0.0015)
        self.assertEqual(figures["parked_ua"], 0.0025)
        self.assertAlmostEqual(figures["half_supply_ma"], 0.1, delta=1e-9)
        self.assertEqual(len(list(self.folder.glob("half_supply.sp"))), 1)
        self.assertEqual(sorted(path.name for path in self.folder.glob("trial*.sp"))[0], "trial1_7ghz.sp")
        self.assertEqual(len(list(self.folder.glob("trial*.sp"))), divider.STEPS)
        self.assertEqual(len(list(self.folder.glob("trial*.txt"))), self.said.count("does not divide"))

    def test_top_and_bottom_of_the_search_are_said(self):
        self.assertEqual(self.run_driver(20.0)["f_max_ghz"], divider.TOP_GHZ)
        self.assertIn("top of the search", self.said)
        self.assertEqual(self.run_driver(1.0)["f_max_ghz"], 0.0)
        self.assertIn("bottom of the search", self.said)

    def test_supply_without_exact_division_is_still_measured(self):
        figures = self.run_driver(3.0)
        self.assertLess(figures["f_max_ghz"], 3.0)
        self.assertIn("supply_ma", figures)
        self.assertIn("half_supply_ma", figures)
        self.assertNotIn("output_mhz", figures)
        self.assertIn("does not divide at 3.5 GHz", self.said)

    def test_failed_runs_fail(self):
        for mode in ["exit", "error", "silent", "short", "flat"]:
            with self.subTest(mode=mode), self.assertRaises(BenchError):
                self.run_driver(7.3, mode)

    def test_missing_signoff_environment_fails(self):
        for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]:
            environment = {key: value for key, value in self.environment.items() if key != name}
            with self.subTest(name=name), self.assertRaises(BenchError):
                divider.main(environment)


if __name__ == "__main__":
    unittest.main()
