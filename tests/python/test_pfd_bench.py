# ==============================================================================
# test_pfd_bench.py    figures of the phase detector bench's driver
# ==============================================================================

import contextlib
import io
import os
import stat
import subprocess
import sys
import tempfile
import unittest
from fractions import Fraction
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import pfd  # noqa: E402
from pfd import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
REFERENCE = 109.375e6
PERIOD = 1 / REFERENCE
PORTS = ["ref", "div", "enable", "ref_pfd", "div_pfd", "up", "upb", "dn", "dnb", "vdd", "vss"]

DESIGN = """
[design]
name = "lo_pll"

[loop]
reference = "109.375 MHz"
modulus   = 32

[pfd]
cell        = "pfd"
switch_load = "5 fF"
"""

NETLIST = """* pfd
.subckt pfd ref div enable ref_pfd div_pfd up upb dn dnb vdd vss
X1 ref enable ref_n vdd vss nand2
.ends
"""

# Stands in for ngspice: it reads the deck and writes the waveforms of an
# ideal phase detector from the deck's sources, or prints the parked current.
# Each source reaches half its swing 45 ps after its corner. The enable gates
# take 40 ps from ref and 42 ps from div, UP sets 30.5 ps and DN 30 ps after
# their gate, reset_b falls 70 ps after the later one sets, and both clear
# 100 ps after it. UP minus DN is then the phase error plus 1.5 ps. FAKE_MODE
# breaks the run whose deck name holds FAKE_RUN.
FAKE_NGSPICE = r'''
import os, re, sys
from pathlib import Path

deck_name = sys.argv[-1]
deck = Path(deck_name).read_text()
mode = os.environ.get("FAKE_MODE", "") if os.environ.get("FAKE_RUN", "") in deck_name else ""
if mode == "exit":
    sys.exit(1)
if mode == "error":
    print("Error: unknown subckt: pfd")
for net in ["up", "upb", "dn", "dnb"]:
    if not re.search(rf"^C{net} +{net} +0 5\.000000e-15$", deck, re.MULTILINE):
        print(f"Error: no switch load on {net}")


def source(net):
    return re.search(rf"^Vsource_{net} source_{net} 0 (.*)$", deck, re.MULTILINE).group(1)


if re.search(r"^op$", deck, re.MULTILINE):
    high = tuple(source(net) == "dc {vdd}" for net in ["ref", "div"])
    current = {(False, False): "-1.5e-09", (False, True): "3e-09", (True, False): "-7e-09", (True, True): "2e-09"}
    print("i(vpfd) = " + ("nan" if mode == "garbled" else current[high]))
    sys.exit(0)
if mode == "silent":
    sys.exit(0)

stop = float(re.search(r"^tran \S+ (\S+) 0 \S+$", deck, re.MULTILINE).group(1))
waves, vectors = re.search(r"^wrdata (\S+) (.+)$", deck, re.MULTILINE).groups()
if re.search(r"^save (.+)$", deck, re.MULTILINE).group(1) != vectors:
    print("Error: the deck saves other vectors than it writes")
enable = float(re.search(r"^Venable enable 0 pwl\(0 0 (\S+) ", deck, re.MULTILINE).group(1))
GATE = {"ref": 40e-12, "div": 42e-12}
SET = {"up": 30.5e-12, "dn": 30e-12}
RESET_FALL = 70e-12
RESET = 100e-12
RAMP = 1e-12


def corners(net):
    """Start of each rise and of the fall that follows."""
    fields = re.fullmatch(r"pwl\((.*)\)", source(net)).group(1).split()
    points = [(float(time), level) for time, level in zip(fields[::2], fields[1::2])]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        print(f"Error: the times of source_{net} do not increase")
    steps = list(zip(points, points[1:]))
    rises = [early[0] for early, late in steps if (early[1], late[1]) == ("0", "{vdd}")]
    falls = [early[0] for early, late in steps if (early[1], late[1]) == ("{vdd}", "0")]
    return list(zip(rises, falls))


intervals = {}
events = []
for net, output in [("ref", "up"), ("div", "dn")]:
    intervals[net] = [(rise + 45e-12, fall + 45e-12) for rise, fall in corners(net)]
    gated = [(on + GATE[net], off + GATE[net]) for on, off in intervals[net] if on > enable]
    intervals[f"{net}_pfd"] = gated
    events += [(rise, output) for rise, _ in gated]

pulses = {"up": [], "dn": []}
reset_lows = []
high = {"up": None, "dn": None}
clear = None
for time, net in sorted(events) + [(2 * stop, None)]:
    if clear is not None and time >= clear:
        for name in high:
            pulses[name].append((high[name], clear))
            high[name] = None
        clear = None
    if net and high[net] is None:
        high[net] = time + SET[net]
        if None not in high.values():
            clear = max(high.values()) + RESET
            reset_lows.append((max(high.values()) + RESET_FALL, clear + RESET_FALL))
for name in high:
    if high[name] is not None:
        pulses[name].append((high[name], 2 * stop))
if mode == "swapped":
    pulses = {"up": pulses["dn"], "dn": pulses["up"]}
if mode == "flat":
    pulses["up"] = []
if mode == "stuck":
    pulses["dn"][2] = (pulses["dn"][2][0], 2 * stop)
intervals.update(pulses)
if mode == "short":
    stop /= 2
if mode == "held":
    reset_lows = []

# Nets inside the instance
nets = [vector[2:-1] for vector in vectors.split()]
inverted = set()
for net in nets:
    if "." in net:
        instance, inner = net.split(".", 1)
        if mode == "unknown" or inner != "reset_b" or not re.search(rf"^{instance} ", deck, re.MULTILINE | re.IGNORECASE):
            print(f"Error: no such vector {net}")
            sys.exit(0)
        intervals[net] = reset_lows
        inverted.add(net)


def level(net, time):
    value = 0.0
    for on, off in intervals[net]:
        value += min(max((time - on) / (2 * RAMP) + 0.5, 0), 1) - min(max((time - off) / (2 * RAMP) + 0.5, 0), 1)
    return 1.2 * (1 - value if net in inverted else value)


points = {0.0, stop}
for net in nets:
    for on, off in intervals[net]:
        points.update(time for time in [on - RAMP, on + RAMP, off - RAMP, off + RAMP] if 0 < time < stop)
lines = ["time " + vectors]
for time in sorted(points):
    lines.append(f"{time:.15e} " + " ".join(f"{level(net, time):.15e}" for net in nets))
if mode == "garbled":
    lines.append(f"{stop:.15e} high")
Path(waves).write_text("\n".join(lines) + "\n")
'''


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def periods(count=2):
    return pfd.cycle_windows(REFERENCE, count)


def starts(offset, count=2):
    """One time in each window, offset from the window's start."""
    return [start + offset for start, _ in periods(count)]


def source_corners(source):
    """Time and level of each corner of a piecewise-linear source."""
    fields = source.removeprefix("pwl(").removesuffix(")").split()
    return list(zip(map(float, fields[::2]), fields[1::2]))


def source_rises(source):
    """Start of each rise of a piecewise-linear source."""
    points = source_corners(source)
    return [early[0] for early, late in zip(points, points[1:]) if (early[1], late[1]) == ("0", "{vdd}")]


def executable(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

class Inputs(unittest.TestCase):
    def test_reference_and_load_from_the_design(self):
        reference, load = pfd.design_values(DESIGN)
        self.assertAlmostEqual(reference, REFERENCE, delta=1e-6)
        self.assertAlmostEqual(load, 5e-15, delta=1e-27)

    def test_design_of_the_project(self):
        reference, load = pfd.design_values((ROOT / "designs" / "lo_pll.toml").read_text())
        self.assertAlmostEqual(reference, REFERENCE, delta=1e-6)
        self.assertGreater(load, 0)

    def test_every_unit(self):
        for text, value in [("50 Hz", 50.0), ("2.5kHz", 2.5e3), (" 109.375 MHz ", 109.375e6), ("1e-1 GHz", 1e8)]:
            with self.subTest(text=text):
                self.assertAlmostEqual(pfd.quantity(text, pfd.FREQUENCY_UNITS, "f"), value, delta=value * 1e-12)
        for text, value in [("300 aF", 300e-18), ("5 fF", 5e-15), ("0.01 pF", 1e-14)]:
            with self.subTest(text=text):
                self.assertAlmostEqual(pfd.quantity(text, pfd.CAPACITANCE_UNITS, "c"), value, delta=value * 1e-12)

    def test_just_positive_passes(self):
        self.assertAlmostEqual(pfd.quantity("1e-300 fF", pfd.CAPACITANCE_UNITS, "c"), 1e-315, delta=1e-320)

    def test_garbled_quantities_fail(self):
        for text, units in [
            ("109.375", pfd.FREQUENCY_UNITS), ("109.375 mhz", pfd.FREQUENCY_UNITS),
            ("109.375 MHz 2", pfd.FREQUENCY_UNITS), ("MHz", pfd.FREQUENCY_UNITS),
            ("0 MHz", pfd.FREQUENCY_UNITS), ("-109.375 MHz", pfd.FREQUENCY_UNITS),
            ("5 fF", pfd.FREQUENCY_UNITS), ("5 nF", pfd.CAPACITANCE_UNITS), ("0 fF", pfd.CAPACITANCE_UNITS),
            (109.375e6, pfd.FREQUENCY_UNITS), (None, pfd.CAPACITANCE_UNITS),
        ]:
            with self.subTest(text=text), self.assertRaises(BenchError):
                pfd.quantity(text, units, "value")

    def test_missing_or_garbled_design_keys_fail(self):
        for text in [
            "",
            DESIGN.replace("[loop]", "[lop]"),
            DESIGN.replace('reference = "109.375 MHz"\n', ""),
            DESIGN.replace('"109.375 MHz"', "109.375e6"),
            DESIGN.replace('"109.375 MHz"', '"109.375 MHZ"'),
            DESIGN.replace("[pfd]", "[pfd_gate]"),
            DESIGN.replace('switch_load = "5 fF"\n', ""),
            DESIGN.replace('"5 fF"', '"5"'),
            DESIGN.replace('"5 fF"', '"five fF"'),
            DESIGN.replace("[pfd]", "[pfd"),
            DESIGN.replace("[pfd]", 'pfd = "5 fF"\n[other]'),
        ]:
            with self.subTest(text=text), self.assertRaises(BenchError):
                pfd.design_values(text)

    def test_ports_mapped_by_name_in_the_netlist_order(self):
        ports = pfd.subckt_ports(NETLIST, "pfd")
        self.assertEqual(pfd.pfd_line(ports), "Xpfd ref div enable ref_pfd div_pfd up upb dn dnb vdd_pfd 0 pfd")
        self.assertEqual(
            pfd.pfd_line(["vss", "dnb", "dn", "upb", "up", "div_pfd", "ref_pfd", "enable", "div", "ref", "vdd"]),
            "Xpfd 0 dnb dn upb up div_pfd ref_pfd enable div ref vdd_pfd pfd",
        )

    def test_missing_unknown_or_repeated_ports_fail(self):
        for ports in [
            [port for port in PORTS if port != "dnb"],
            [port for port in PORTS if port != "enable"],
            PORTS + ["sub"],
            PORTS + ["up"],
            ["clk" if port == "ref" else port for port in PORTS],
            [],
        ]:
            with self.subTest(ports=ports), self.assertRaises(BenchError):
                pfd.pfd_line(ports)

    def test_netlist_without_the_subckt_fails(self):
        for text in ["", NETLIST.replace("pfd ref", "pfd2 ref"), "X1 ref div enable ref_pfd div_pfd up pfd\n"]:
            with self.subTest(text=text), self.assertRaises(BenchError):
                pfd.subckt_ports(text, "pfd")

    def test_supply_voltage(self):
        self.assertEqual(pfd.supply_voltage({"SIGNOFF_VDD": "1.08"}), 1.08)
        for text in [None, "", "1.2 V", "zero", "0", "-1.2", "nan", "1e3"]:
            environment = {} if text is None else {"SIGNOFF_VDD": text}
            with self.subTest(text=text), self.assertRaises(BenchError):
                pfd.supply_voltage(environment)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

class Deck(unittest.TestCase):
    TEMPLATE = (ROOT / "benches" / "pfd.sp").read_text()

    def test_template_is_filled_completely(self):
        line = pfd.pfd_line(pfd.subckt_ports(NETLIST, "pfd"))
        for sources, enable, run in [
            (pfd.phase_sources(REFERENCE, pfd.phase_errors(pfd.PHASE_POINTS)), pfd.enable_rising(),
             pfd.transient_lines(pfd.PHASE_NETS, 2e-12, 7.9e-8, "w.txt")),
            (pfd.sense_sources(REFERENCE, pfd.SENSE_RATIOS["fast"], 3.0e-7), pfd.enable_rising(),
             pfd.transient_lines(pfd.PULSE_NETS, 20e-12, 3.0e-7, "w.txt")),
            (pfd.parked_sources("high", "low"), "dc 0", pfd.OPERATING_POINT),
        ]:
            text = pfd.deck(self.TEMPLATE, "/h.spice", "/n.spice", line, sources, enable, 5e-15, run)
            self.assertTrue(text.startswith("* pfd.sp "))
            self.assertNotIn("@", text)
            self.assertIn(f"\n{line}\n", text)
            self.assertIn(f"\nVsource_ref source_ref 0 {sources[0]}\n", text)
            self.assertIn(f"\nVsource_div source_div 0 {sources[1]}\n", text)
            self.assertIn(f"\nVenable enable 0 {enable}\n", text)
            self.assertIn(f"\n{run}\n", text)
            for net in ["up", "upb", "dn", "dnb"]:
                self.assertRegex(text, rf"\nC{net} +{net} +0 5\.000000e-15\n")

    def test_unfilled_marker_fails(self):
        with self.assertRaises(BenchError):
            pfd.fill(self.TEMPLATE, {"HEADER": "/h.spice"})

    def test_source_corners_against_a_hand_calculation(self):
        rises = [Fraction(3, 2 * 10**9), Fraction(3, 2 * 10**9) + 1 / Fraction(REFERENCE) + Fraction(5, 10**12)]
        self.assertEqual(
            pfd.piecewise_source(rises, Fraction(1, 10**9)),
            "pwl(0.000000000e+00 0 "
            "1.500000000e-09 0 1.550000000e-09 {vdd} 2.500000000e-09 {vdd} 2.550000000e-09 0 "
            "1.064785714e-08 0 1.069785714e-08 {vdd} 1.164785714e-08 {vdd} 1.169785714e-08 0)",
        )

    def test_source_corners_must_follow_each_other(self):
        first = Fraction(3, 2 * 10**9)
        edge = Fraction(pfd.SOURCE_EDGE)
        high = Fraction(1, 10**9)
        pfd.piecewise_source([first, first + high + edge + Fraction(1, 10**15)], high)
        pfd.piecewise_source([first], edge + Fraction(1, 10**15))
        for rises, width in [
            ([first, first + high + edge], high), ([first, first + high], high), ([first, first], high),
            ([first + high, first], high), ([first], edge), ([first], Fraction(0)), ([Fraction(0)], high),
            ([], high),
        ]:
            with self.subTest(rises=rises, high=width), self.assertRaises(BenchError):
                pfd.piecewise_source(rises, width)

    def test_skipped_cycle_in_phase_then_each_error_in_order(self):
        self.assertEqual(
            [label for label, _ in pfd.PHASE_POINTS],
            ["in_phase", "p5ps", "m5ps", "p100ps", "m100ps", "p2ns", "m2ns", "p1ns"],
        )
        self.assertEqual(
            pfd.phase_errors(pfd.PHASE_POINTS, 1),
            [0.0, 0.0, 5e-12, -5e-12, 100e-12, -100e-12, 2e-9, -2e-9, 1e-9],
        )
        self.assertEqual(pfd.phase_errors([("a", 1e-12), ("b", -1e-12)], 2), [0.0, 1e-12, 1e-12, -1e-12, -1e-12])

    def test_no_points_or_repeats_fail(self):
        for points, repeats in [([], 1), (pfd.PHASE_POINTS, 0), (pfd.PHASE_POINTS, -1)]:
            with self.subTest(points=points, repeats=repeats), self.assertRaises(BenchError):
                pfd.phase_errors(points, repeats)

    def test_phase_sources_against_a_hand_calculation(self):
        ref, div = pfd.phase_sources(REFERENCE, [0.0, 5e-12, -2e-9])
        self.assertEqual(
            ref,
            "pwl(0.000000000e+00 0 "
            "1.500000000e-09 0 1.550000000e-09 {vdd} 6.071428571e-09 {vdd} 6.121428571e-09 0 "
            "1.064285714e-08 0 1.069285714e-08 {vdd} 1.521428571e-08 {vdd} 1.526428571e-08 0 "
            "1.978571429e-08 0 1.983571429e-08 {vdd} 2.435714286e-08 {vdd} 2.440714286e-08 0)",
        )
        self.assertEqual(
            div,
            "pwl(0.000000000e+00 0 "
            "1.500000000e-09 0 1.550000000e-09 {vdd} 6.071428571e-09 {vdd} 6.121428571e-09 0 "
            "1.064785714e-08 0 1.069785714e-08 {vdd} 1.521928571e-08 {vdd} 1.526928571e-08 0 "
            "1.778571429e-08 0 1.783571429e-08 {vdd} 2.235714286e-08 {vdd} 2.240714286e-08 0)",
        )

    def test_ref_and_div_share_their_corners_in_phase(self):
        ref, div = pfd.phase_sources(REFERENCE, [0.0, 0.0, 0.0])
        self.assertEqual(ref, div)
        ref, div = pfd.phase_sources(REFERENCE, [0.0, 0.0, 5e-12])
        self.assertEqual(ref, pfd.phase_sources(REFERENCE, [0.0, 0.0, 0.0])[0])
        self.assertEqual(ref.split()[:18], div.split()[:18])
        self.assertNotEqual(ref.split()[18], div.split()[18])

    def test_div_lags_by_the_error_of_each_cycle(self):
        errors = pfd.phase_errors(pfd.PHASE_POINTS)
        ref, div = pfd.phase_sources(REFERENCE, errors)
        ref_rises, div_rises = source_rises(ref), source_rises(div)
        self.assertEqual(len(ref_rises), len(errors))
        self.assertEqual(len(div_rises), len(errors))
        for cycle, (ref_rise, div_rise, error) in enumerate(zip(ref_rises, div_rises, errors)):
            with self.subTest(cycle=cycle):
                self.assertAlmostEqual(ref_rise, 1.5e-9 + cycle * PERIOD, delta=1e-17)
                self.assertAlmostEqual(div_rise - ref_rise, error, delta=1e-17)

    def test_error_up_to_a_quarter_period_passes(self):
        for error in [PERIOD / 4, -PERIOD / 4]:
            with self.subTest(error=error):
                self.assertEqual(len(source_rises(pfd.phase_sources(REFERENCE, [0.0, error])[1])), 2)
            with self.subTest(error=error * (1 + 1e-9)), self.assertRaises(BenchError):
                pfd.phase_sources(REFERENCE, [0.0, error * (1 + 1e-9)])

    def test_div_must_fall_before_its_next_rise(self):
        late = PERIOD / 4 - 50e-12
        pfd.phase_sources(REFERENCE, [0.0, PERIOD / 4, -late + 0.1e-12])
        with self.assertRaises(BenchError):
            pfd.phase_sources(REFERENCE, [0.0, PERIOD / 4, -late - 0.1e-12])
        pfd.phase_sources(REFERENCE, [-1.4999e-9])
        with self.assertRaises(BenchError):
            pfd.phase_sources(REFERENCE, [-1.5e-9])

    def test_frequency_sources_start_together(self):
        for speed, ratio in [("fast", 1.2), ("slow", 0.8)]:
            with self.subTest(speed=speed):
                ref, div = pfd.sense_sources(REFERENCE, pfd.SENSE_RATIOS[speed], 3.0e-7)
                for source, period in [(ref, PERIOD), (div, PERIOD / ratio)]:
                    self.assertTrue(source.startswith(
                        "pwl(0.000000000e+00 0 1.500000000e-09 0 1.550000000e-09 {vdd} "
                        f"{1.5e-9 + period / 2:.9e} {{vdd}} {1.55e-9 + period / 2:.9e} 0 "
                    ))
                    rises = source_rises(source)
                    self.assertLess(rises[-1], 3.0e-7)
                    self.assertGreaterEqual(rises[-1] + period, 3.0e-7)
                    for index, rise in enumerate(rises):
                        self.assertAlmostEqual(rise, 1.5e-9 + index * period, delta=1e-16)

    def test_frequency_sources_end_at_the_stop(self):
        for stop, count in [(1.5e-9 + 3 * PERIOD - 1e-15, 3), (1.5e-9 + 3 * PERIOD + 1e-15, 4)]:
            with self.subTest(stop=stop):
                ref, _ = pfd.sense_sources(REFERENCE, Fraction(6, 5), stop)
                self.assertEqual(len(source_rises(ref)), count)

    def test_frequency_sources_without_edges_fail(self):
        for ratio, stop in [(Fraction(0), 3.0e-7), (Fraction(-6, 5), 3.0e-7), (Fraction(6, 5), 1.5e-9)]:
            with self.subTest(ratio=ratio, stop=stop), self.assertRaises(BenchError):
                pfd.sense_sources(REFERENCE, ratio, stop)
        self.assertEqual(len(source_rises(pfd.sense_sources(REFERENCE, Fraction(6, 5), 1.5e-9 + 1e-15)[1])), 1)

    def test_coinciding_corners_are_written_alike(self):
        for speed in pfd.SENSE_RATIOS:
            with self.subTest(speed=speed):
                ref, div = pfd.sense_sources(REFERENCE, pfd.SENSE_RATIOS[speed], 3.0e-7)
                ref_times = {time for time, _ in source_corners(ref)}
                div_times = {time for time, _ in source_corners(div)}
                shared = [time for time in ref_times & div_times if abs(time - 1.5e-9 - 5 * PERIOD) < 1e-16]
                self.assertEqual(len(shared), 1)
                for ref_time in ref_times:
                    for div_time in div_times:
                        if abs(ref_time - div_time) < 1e-15:
                            self.assertEqual(ref_time, div_time)

    def test_parked_sources(self):
        self.assertEqual(pfd.parked_sources("low", "low"), ("dc 0", "dc 0"))
        self.assertEqual(pfd.parked_sources("low", "high"), ("dc 0", "dc {vdd}"))
        self.assertEqual(pfd.parked_sources("high", "low"), ("dc {vdd}", "dc 0"))
        self.assertEqual(pfd.parked_sources("high", "high"), ("dc {vdd}", "dc {vdd}"))
        for levels in [("middle", "low"), ("low", "middle")]:
            with self.subTest(levels=levels), self.assertRaises(BenchError):
                pfd.parked_sources(*levels)

    def test_enable_rises_at_half_a_nanosecond(self):
        self.assertEqual(pfd.enable_rising(), "pwl(0 0 5.000000000e-10 0 5.500000000e-10 {vdd})")

    def test_windows_centred_on_the_measured_cycles(self):
        found = pfd.cycle_windows(REFERENCE, 8)
        self.assertEqual(len(found), 8)
        for point, (start, end) in enumerate(found):
            with self.subTest(point=point):
                self.assertAlmostEqual(start, 1.5e-9 + (point + 0.5) * PERIOD, delta=1e-21)
                self.assertAlmostEqual(end, 1.5e-9 + (point + 1.5) * PERIOD, delta=1e-21)
        for point, (start, end) in enumerate(pfd.cycle_windows(REFERENCE, 3, 2)):
            with self.subTest(point=point, repeats=2):
                self.assertAlmostEqual(start, 1.5e-9 + (2 * point + 1.5) * PERIOD, delta=1e-21)
                self.assertAlmostEqual(end, 1.5e-9 + (2 * point + 2.5) * PERIOD, delta=1e-21)
        self.assertAlmostEqual(pfd.stop_time(found), 1.6e-9 + 8.5 * PERIOD, delta=1e-21)

    def test_no_windows_fail(self):
        self.assertEqual(len(pfd.cycle_windows(REFERENCE, 1, 1)), 1)
        for count, repeats in [(0, 1), (1, 0), (-1, 1)]:
            with self.subTest(count=count, repeats=repeats), self.assertRaises(BenchError):
                pfd.cycle_windows(REFERENCE, count, repeats)

    def test_each_window_holds_the_edges_of_its_own_cycle_alone(self):
        quarter = PERIOD / 4
        points = [("zero", 0.0), ("late", quarter), ("zero", 0.0), ("early", -quarter), ("zero", 0.0)]
        for repeats in [1, 2]:
            errors = pfd.phase_errors(points, repeats)
            ref, div = pfd.phase_sources(REFERENCE, errors)
            edges = source_rises(ref) + source_rises(div)
            for point, (start, end) in enumerate(pfd.cycle_windows(REFERENCE, len(points), repeats)):
                cycle = 1 + point * repeats + repeats - 1
                with self.subTest(repeats=repeats, point=point):
                    inside = [edge for edge in edges if start <= edge < end]
                    self.assertEqual(sorted(inside), sorted([source_rises(ref)[cycle], source_rises(div)[cycle]]))

    def test_first_frequency_period_after_enable_is_skipped(self):
        found = pfd.measured_periods(REFERENCE, 2)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0][0], 0.5e-9 + PERIOD, delta=1e-21)
        self.assertAlmostEqual(found[1][0], found[0][1], delta=1e-21)
        self.assertAlmostEqual(found[1][1], 0.5e-9 + 3 * PERIOD, delta=1e-21)
        self.assertAlmostEqual(pfd.stop_time(found), 0.6e-9 + 3 * PERIOD, delta=1e-21)
        self.assertAlmostEqual(pfd.stop_time(pfd.measured_periods(REFERENCE, 32)), 0.6e-9 + 33 * PERIOD, delta=1e-21)

    def test_phase_run_alone_saves_reset_b_through_the_instance(self):
        self.assertTrue(pfd.pfd_line(PORTS).startswith(f"{pfd.INSTANCE} "))
        self.assertEqual(pfd.RESET, "xpfd.reset_b")
        self.assertEqual([net for net in pfd.PHASE_NETS if "." in net], ["xpfd.reset_b"])
        self.assertNotIn(pfd.RESET, pfd.PULSE_NETS)
        self.assertIn(" v(xpfd.reset_b)\n", pfd.transient_lines(pfd.PHASE_NETS, 2e-12, 7.9e-8, "phase.txt"))

    def test_run_saves_exactly_the_written_nets(self):
        self.assertEqual(
            pfd.transient_lines(["up", "dn"], 2e-12, 7.9e-8, "phase.txt"),
            "save v(up) v(dn)\ntran 2.000000e-12 7.900000000e-08 0 2.000000e-12\nwrdata phase.txt v(up) v(dn)",
        )


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

class Waveforms(unittest.TestCase):
    TEXT = (
        " time            v(up)           v(dn)          \n"
        " 0.00000000e+00  0.00000000e+00  6.46e-08 \n"
        " 1.00000000e-12  1.20000000e+00  1.20e+00 \n"
        " 1.00000000e-12  1.10000000e+00  1.10e+00 \n"
    )

    def test_columns_are_read_by_net_and_time_may_stand_still(self):
        times, voltages = pfd.waveforms(self.TEXT, ["up", "dn"])
        self.assertEqual(times, [0.0, 1e-12, 1e-12])
        self.assertEqual(voltages, {"up": [0.0, 1.2, 1.1], "dn": [6.46e-08, 1.2, 1.1]})

    def test_garbled_waveforms_fail(self):
        lines = self.TEXT.splitlines()
        for text, nets in [
            ("", ["up", "dn"]),
            ("\n".join(lines[1:]), ["up", "dn"]),
            (self.TEXT, ["dn", "up"]),
            (self.TEXT, ["up", "dn", "ref"]),
            (self.TEXT.replace("v(dn) ", ""), ["up", "dn"]),
            (self.TEXT + " 2e-12 1.2\n", ["up", "dn"]),
            (self.TEXT + " 2e-12 1.2 1.2 0\n", ["up", "dn"]),
            (self.TEXT + " 2e-12 1.2 high\n", ["up", "dn"]),
            (self.TEXT + " 2e-12 1.2 inf\n", ["up", "dn"]),
            (self.TEXT + " 0.5e-12 1.2 1.2\n", ["up", "dn"]),
            ("\n".join(lines[:2]), ["up", "dn"]),
        ]:
            with self.subTest(text=text, nets=nets), self.assertRaises(BenchError):
                pfd.waveforms(text, nets)

    def test_falling_edges_are_interpolated(self):
        edges = pfd.falling_edges([0.0, 1.0, 2.0, 3.0], [1.2, 1.2, 0.0, 0.3], 0.6)
        self.assertEqual(edges, [1.5])
        self.assertEqual(pfd.falling_edges([0.0, 1.0, 1.0], [1.2, 1.2, 0.0], 0.6), [1.0])

    def test_edges_alternate_through_a_point_on_the_threshold(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        for values, rises, falls in [
            ([0.0, 0.6, 0.0, 0.6, 0.0], [1.0, 3.0], [1.0, 3.0]),
            ([1.2, 0.6, 1.2, 0.6, 1.2], [], []),
            ([0.0, 0.6, 1.2, 0.6, 0.0], [1.0], [3.0]),
        ]:
            with self.subTest(values=values):
                self.assertEqual(pfd.rising_edges(times, values, 0.6), rises)
                self.assertEqual(pfd.falling_edges(times, values, 0.6), falls)

    def test_swing_must_reach_both_rails(self):
        pfd.check_swing("ref", [0.119, 1.081], 1.2)
        for values in [[0.121, 1.2], [0.0, 1.079], [0.6, 0.6]]:
            with self.subTest(values=values), self.assertRaises(BenchError):
                pfd.check_swing("ref", values, 1.2)

    def test_one_edge_in_each_measured_period(self):
        edges = starts(10e-12)
        self.assertEqual(pfd.one_per_period("ref", [1e-9] + edges + [periods()[-1][1] + 1e-12], periods()), edges)

    def test_period_holds_its_start_and_not_its_end(self):
        found = periods()
        edges = [start for start, _ in found]
        self.assertEqual(pfd.one_per_period("ref", edges, found), edges)
        with self.assertRaises(BenchError):
            pfd.one_per_period("ref", [edges[0], found[-1][1]], found)

    def test_missing_or_extra_edges_fail(self):
        edges = starts(10e-12)
        for found in [[], edges[:1], edges[1:], sorted(edges + [edges[1] + 1e-9])]:
            with self.subTest(edges=found), self.assertRaises(BenchError):
                pfd.one_per_period("ref", found, periods())


# ------------------------------------------------------------------------------
# Pulses and delays
# ------------------------------------------------------------------------------

class Pulses(unittest.TestCase):
    def test_width_from_rise_to_the_next_fall(self):
        rises = starts(70e-12)
        falls = [rises[0] - 5e-9] + [rise + width for rise, width in zip(rises, [101e-12, 99e-12])]
        widths = pfd.pulse_widths("up", rises, falls, periods())
        self.assertAlmostEqual(widths[0], 101e-12, delta=1e-20)
        self.assertAlmostEqual(widths[1], 99e-12, delta=1e-20)

    def test_pulse_that_never_falls_fails(self):
        rises = starts(70e-12)
        with self.assertRaises(BenchError):
            pfd.pulse_widths("dn", rises, [rises[0] + 100e-12], periods())

    def test_period_without_a_pulse_fails(self):
        rises = starts(70e-12)
        with self.assertRaises(BenchError):
            pfd.pulse_widths("up", rises[:1], [rises[0] + 100e-12], periods())

    def test_least_pulse_in_either_order(self):
        for up, down, least in [
            ([100e-12, 99e-12], [105e-12, 104e-12], 99.0),
            ([105e-12, 104e-12], [100e-12, 98e-12], 98.0),
            ([97e-12, 120e-12], [98e-12, 99e-12], 97.0),
        ]:
            with self.subTest(up=up, down=down):
                self.assertAlmostEqual(pfd.pulse_minimum(up, down), least, delta=1e-9)

    def test_no_pulses_fail(self):
        for up, down in [([], [1e-10]), ([1e-10], []), ([], [])]:
            with self.subTest(up=up, down=down), self.assertRaises(BenchError):
                pfd.pulse_minimum(up, down)

    def test_delay_to_the_next_output_edge(self):
        inputs = [10e-9, 20e-9]
        outputs = [9.99e-9, 10.04e-9, 10.5e-9, 20.041e-9]
        found = pfd.delays("ref_pfd", inputs, outputs)
        self.assertAlmostEqual(found[0], 40e-12, delta=1e-20)
        self.assertAlmostEqual(found[1], 41e-12, delta=1e-20)

    def test_missing_output_edge_fails(self):
        with self.assertRaises(BenchError):
            pfd.delays("div_pfd", [10e-9, 20e-9], [10.04e-9])

    def test_skew_is_the_larger_difference_in_either_order(self):
        for ref, div, skew, ref_delay, div_delay in [
            ([40e-12, 40e-12], [43e-12, 41e-12], 3.0, 40.0, 43.0),
            ([40e-12, 40e-12], [41e-12, 43e-12], 3.0, 40.0, 43.0),
            ([45e-12, 40e-12], [41e-12, 41e-12], 4.0, 45.0, 41.0),
            ([40e-12, 45e-12], [41e-12, 41e-12], 4.0, 45.0, 41.0),
        ]:
            with self.subTest(ref=ref, div=div):
                figures = pfd.path_figures(ref, div)
                self.assertAlmostEqual(figures["path_skew_ps"], skew, delta=1e-9)
                self.assertAlmostEqual(figures["ref_delay_ps"], ref_delay, delta=1e-9)
                self.assertAlmostEqual(figures["div_delay_ps"], div_delay, delta=1e-9)

    def test_unpaired_delays_fail(self):
        for ref, div in [([], []), ([40e-12], []), ([40e-12, 40e-12], [40e-12])]:
            with self.subTest(ref=ref, div=div), self.assertRaises(BenchError):
                pfd.path_figures(ref, div)


class Reset(unittest.TestCase):
    WINDOW = periods(1)[0]
    START = WINDOW[0]

    def test_reset_delay_against_a_hand_calculation(self):
        rise = self.START + 1e-9
        falls = [self.START - 2e-9, rise + 240e-12, rise + 5e-9]
        self.assertAlmostEqual(pfd.reset_delay([rise], [rise], falls, self.WINDOW), 240.0, delta=1e-6)

    def test_delay_runs_from_the_later_rise_in_either_order(self):
        early, late = self.START + 1e-9, self.START + 1.03e-9
        falls = [late + 200e-12]
        for up, down in [(late, early), (early, late)]:
            with self.subTest(up=up, down=down):
                self.assertAlmostEqual(pfd.reset_delay([up], [down], falls, self.WINDOW), 200.0, delta=1e-6)

    def test_edges_of_other_cycles_are_ignored(self):
        rise = self.START + 1e-9
        rises = [self.START - 3e-9, rise, self.WINDOW[1] + 1e-9]
        falls = [self.START - 2.8e-9, rise + 250e-12, self.WINDOW[1] + 1.2e-9]
        self.assertAlmostEqual(pfd.reset_delay(rises, rises, falls, self.WINDOW), 250.0, delta=1e-6)

    def test_no_fall_of_reset_b_in_the_window_fails(self):
        rise = self.START + 1e-9
        for falls in [[], [self.START - 2e-9], [rise - 10e-12], [self.WINDOW[1]], [self.WINDOW[1] + 1e-9]]:
            with self.subTest(falls=falls), self.assertRaises(BenchError):
                pfd.reset_delay([rise], [rise], falls, self.WINDOW)

    def test_missing_pulse_in_the_window_fails(self):
        rise = self.START + 1e-9
        for up, down in [([], [rise]), ([rise], []), ([rise, rise + 1e-9], [rise])]:
            with self.subTest(up=up, down=down), self.assertRaises(BenchError):
                pfd.reset_delay(up, down, [rise + 240e-12], self.WINDOW)


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

def exact_averages(offset=0.0):
    return {label: (error + offset) / PERIOD for label, error in pfd.GAIN_POINTS}


class Gain(unittest.TestCase):
    def test_average_from_the_pulse_widths(self):
        average = pfd.average_output([105e-12, 106e-12], [100e-12, 101e-12], PERIOD)
        self.assertAlmostEqual(average, 5e-12 / PERIOD, delta=1e-15)
        average = pfd.average_output([100e-12, 100e-12], [2.1e-9, 2.1e-9], PERIOD)
        self.assertAlmostEqual(average, -2e-9 / PERIOD, delta=1e-15)

    def test_hand_calculation_at_one_nanosecond(self):
        average = pfd.average_output([1.1e-9, 1.1e-9], [0.1e-9, 0.1e-9], PERIOD)
        self.assertAlmostEqual(average, 1 / 9.142857, delta=1e-7)

    def test_unpaired_pulses_fail(self):
        for up, down in [([], []), ([1e-10], []), ([1e-10, 1e-10], [1e-10])]:
            with self.subTest(up=up, down=down), self.assertRaises(BenchError):
                pfd.average_output(up, down, PERIOD)

    def test_deviation_against_the_ideal(self):
        self.assertAlmostEqual(pfd.gain_deviation(5.5e-12 / PERIOD, 5e-12, PERIOD), 10.0, delta=1e-9)
        self.assertAlmostEqual(pfd.gain_deviation(-4.5e-12 / PERIOD, -5e-12, PERIOD), 10.0, delta=1e-9)
        self.assertAlmostEqual(pfd.gain_deviation(1.98e-9 / PERIOD, 2e-9, PERIOD), 1.0, delta=1e-9)
        with self.assertRaises(BenchError):
            pfd.gain_deviation(0.0, 0.0, PERIOD)

    def test_exact_gain_and_its_averages(self):
        figures = pfd.gain_figures(exact_averages(), PERIOD)
        self.assertAlmostEqual(figures["gain_error_pct"], 0.0, delta=1e-9)
        self.assertEqual(
            list(figures),
            ["gain_error_pct", "average_p5ps", "average_m5ps", "average_p100ps",
             "average_m100ps", "average_p2ns", "average_m2ns"],
        )
        self.assertAlmostEqual(figures["average_m2ns"], -2e-9 / PERIOD, delta=1e-15)

    def test_worst_point_at_either_end(self):
        averages = exact_averages()
        averages["p5ps"] = 5.3e-12 / PERIOD
        averages["m2ns"] = -1.9e-9 / PERIOD
        self.assertAlmostEqual(pfd.gain_figures(averages, PERIOD)["gain_error_pct"], 6.0, delta=1e-9)
        averages["p5ps"] = 5.2e-12 / PERIOD
        averages["m2ns"] = -1.8e-9 / PERIOD
        self.assertAlmostEqual(pfd.gain_figures(averages, PERIOD)["gain_error_pct"], 10.0, delta=1e-9)

    def test_offset_weighs_most_at_the_smallest_errors(self):
        figures = pfd.gain_figures(exact_averages(1.5e-12), PERIOD)
        self.assertAlmostEqual(figures["gain_error_pct"], 30.0, delta=1e-9)

    def test_swapped_up_and_down_or_a_sign_error_is_caught(self):
        swapped = {label: -average for label, average in exact_averages().items()}
        self.assertAlmostEqual(pfd.gain_figures(swapped, PERIOD)["gain_error_pct"], 200.0, delta=1e-9)
        one_sign = dict(exact_averages(), m100ps=100e-12 / PERIOD)
        self.assertAlmostEqual(pfd.gain_figures(one_sign, PERIOD)["gain_error_pct"], 200.0, delta=1e-9)
        widths = pfd.average_output([100e-12, 100e-12], [105e-12, 105e-12], PERIOD)
        self.assertAlmostEqual(pfd.gain_deviation(widths, 5e-12, PERIOD), 200.0, delta=1e-9)

    def test_missing_or_extra_points_fail(self):
        missing = exact_averages()
        del missing["m5ps"]
        for averages in [missing, dict(exact_averages(), p1ns=0.1), {}]:
            with self.subTest(averages=sorted(averages)), self.assertRaises(BenchError):
                pfd.gain_figures(averages, PERIOD)


# ------------------------------------------------------------------------------
# Frequency sense
# ------------------------------------------------------------------------------

class Sense(unittest.TestCase):
    # High from 1.5 (halfway up a ramp from 1 to 2) to 4.5 (halfway down a ramp
    # from 4 to 5), and from 7 on a step at a repeated time.
    TIMES = [0.0, 1.0, 2.0, 4.0, 5.0, 7.0, 7.0, 10.0]
    VALUES = [0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2]

    def test_high_time_against_a_hand_calculation(self):
        self.assertAlmostEqual(pfd.high_time(self.TIMES, self.VALUES, 0.6, 0.0, 10.0), 6.0, delta=1e-12)
        self.assertAlmostEqual(pfd.high_time(self.TIMES, self.VALUES, 0.6, 3.0, 8.0), 2.5, delta=1e-12)
        self.assertAlmostEqual(pfd.high_time(self.TIMES, self.VALUES, 0.6, 1.7, 1.9), 0.2, delta=1e-12)
        self.assertAlmostEqual(pfd.high_time(self.TIMES, self.VALUES, 0.6, 5.0, 7.0), 0.0, delta=1e-12)
        self.assertAlmostEqual(pfd.high_time(self.TIMES, self.VALUES, 0.9, 0.0, 10.0), 5.5, delta=1e-12)

    def test_window_outside_the_run_fails(self):
        for start, end in [(-1.0, 5.0), (5.0, 10.5), (5.0, 5.0), (6.0, 5.0)]:
            with self.subTest(start=start, end=end), self.assertRaises(BenchError):
                pfd.high_time(self.TIMES, self.VALUES, 0.6, start, end)

    def test_all_four_outcomes(self):
        for fast, slow, sense in [
            ((10e-9, 150e-9), (150e-9, 10e-9), 1),
            ((150e-9, 10e-9), (150e-9, 10e-9), 0),
            ((10e-9, 150e-9), (10e-9, 150e-9), 0),
            ((150e-9, 10e-9), (10e-9, 150e-9), 0),
        ]:
            with self.subTest(fast=fast, slow=slow):
                self.assertEqual(pfd.frequency_sense(fast, slow), sense)

    def test_equal_totals_do_not_sense(self):
        self.assertEqual(pfd.frequency_sense((50e-9, 50e-9), (60e-9, 50e-9)), 0)
        self.assertEqual(pfd.frequency_sense((50e-9, 60e-9), (50e-9, 50e-9)), 0)
        self.assertEqual(pfd.frequency_sense((50e-9, 50.001e-9), (50.001e-9, 50e-9)), 1)

    def test_figures_in_nanoseconds(self):
        figures = pfd.sense_figures({"fast": (10e-9, 150e-9), "slow": (140e-9, 20e-9)})
        self.assertEqual(figures["frequency_sense"], 1)
        self.assertAlmostEqual(figures["fast_up_ns"], 10.0, delta=1e-9)
        self.assertAlmostEqual(figures["fast_dn_ns"], 150.0, delta=1e-9)
        self.assertAlmostEqual(figures["slow_up_ns"], 140.0, delta=1e-9)
        self.assertAlmostEqual(figures["slow_dn_ns"], 20.0, delta=1e-9)


# ------------------------------------------------------------------------------
# Parked current and report
# ------------------------------------------------------------------------------

class Parked(unittest.TestCase):
    def test_printed_current(self):
        self.assertEqual(pfd.printed_current("No. of Data Rows : 1\ni(vpfd) = -8.45594e-10\n"), -8.45594e-10)
        for log in ["", "i(vpfd) = -1e-9\ni(vpfd) = -1e-9\n", "i(vpfd) = nan\n", "i(vpfd) = -1e-9x\n",
                    "i(vbench) = -1e-9\n"]:
            with self.subTest(log=log), self.assertRaises(BenchError):
                pfd.printed_current(log)

    def test_largest_magnitude_wherever_it_falls(self):
        for currents, largest in [
            ([-1e-9, -2e-9, 3e-9, -4e-9], 4e-3),
            ([-4e-9, -2e-9, 3e-9, -1e-9], 4e-3),
            ([1e-9, 5e-9, -2e-9, 0.0], 5e-3),
        ]:
            with self.subTest(currents=currents):
                self.assertAlmostEqual(pfd.parked_figure(currents)["parked_ua"], largest, delta=1e-15)
        with self.assertRaises(BenchError):
            pfd.parked_figure([])

    def test_report_prints_each_figure(self):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            pfd.report({"frequency_sense": 1, "pulse_min_ps": 101.23456789, "average_p5ps": 5.46875e-4})
        self.assertEqual(
            printed.getvalue(), "frequency_sense = 1\npulse_min_ps = 101.235\naverage_p5ps = 0.000546875\n",
        )


# ------------------------------------------------------------------------------
# Driver with a stand-in ngspice
# ------------------------------------------------------------------------------

FIGURES = [
    "pulse_min_ps", "path_skew_ps", "ref_delay_ps", "div_delay_ps", "reset_delay_ps", "gain_error_pct",
    "average_p5ps", "average_m5ps", "average_p100ps", "average_m100ps", "average_p2ns", "average_m2ns",
    "average_p1ns", "frequency_sense", "fast_up_ns", "fast_dn_ns", "slow_up_ns", "slow_dn_ns", "parked_ua",
]
RUNS = [
    "parked_ref_high_div_high.sp", "parked_ref_high_div_low.sp", "parked_ref_low_div_high.sp",
    "parked_ref_low_div_low.sp", "phase.sp", "sense_fast.sp", "sense_slow.sp",
]


class Driver(unittest.TestCase):
    def setUp(self):
        directory = tempfile.TemporaryDirectory()
        self.addCleanup(directory.cleanup)
        self.folder = Path(directory.name)
        tools = self.folder / "tools"
        tools.mkdir()
        executable(tools, "ngspice", f"#!{sys.executable}\n{FAKE_NGSPICE}")
        (self.folder / "header.spice").write_text(".param vdd = 1.2\n")
        (self.folder / "pfd.spice").write_text(NETLIST)
        self.design = self.folder / "lo_pll.toml"
        self.design.write_text(DESIGN)
        self.environment = {
            "SIGNOFF_HEADER": str(self.folder / "header.spice"),
            "SIGNOFF_NETLIST": str(self.folder / "pfd.spice"),
            "SIGNOFF_DIR": str(self.folder),
            "SIGNOFF_VDD": "1.2",
            "PATH": f"{tools}{os.pathsep}{os.environ['PATH']}",
        }

    def run_driver(self, mode="", run="", environment=None):
        environment = dict(environment or self.environment, FAKE_MODE=mode, FAKE_RUN=run)
        printed, said = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment), mock.patch.object(pfd, "DESIGN", self.design), \
                contextlib.redirect_stdout(printed), contextlib.redirect_stderr(said):
            try:
                pfd.main(environment)
            finally:
                self.printed = printed.getvalue()
        figures = {}
        for line in self.printed.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return figures

    def test_figures_of_an_ideal_detector(self):
        figures = self.run_driver()
        self.assertEqual(list(figures), FIGURES)
        self.assertAlmostEqual(figures["pulse_min_ps"], 100.0, delta=1e-3)
        self.assertAlmostEqual(figures["path_skew_ps"], 2.0, delta=1e-3)
        self.assertAlmostEqual(figures["ref_delay_ps"], 40.0, delta=1e-3)
        self.assertAlmostEqual(figures["div_delay_ps"], 42.0, delta=1e-3)
        self.assertAlmostEqual(figures["reset_delay_ps"], 70.0, delta=1e-3)
        self.assertAlmostEqual(figures["gain_error_pct"], 30.0, delta=1e-3)
        for label, error in pfd.GAIN_POINTS + [pfd.HAND_POINT]:
            with self.subTest(label=label):
                average = (error + 1.5e-12) / PERIOD
                self.assertAlmostEqual(figures[f"average_{label}"], average, delta=abs(average) * 1e-5)
        self.assertEqual(figures["frequency_sense"], 1)
        self.assertGreater(figures["fast_dn_ns"], figures["fast_up_ns"])
        self.assertGreater(figures["slow_up_ns"], figures["slow_dn_ns"])
        for speed in ["fast", "slow"]:
            with self.subTest(speed=speed):
                total = figures[f"{speed}_up_ns"] + figures[f"{speed}_dn_ns"]
                self.assertGreater(total, 0)
                self.assertLess(total, 32 * PERIOD * 1e9)
        self.assertAlmostEqual(figures["parked_ua"], 0.007, delta=1e-12)
        self.assertEqual(sorted(path.name for path in self.folder.glob("*.sp")), RUNS)
        self.assertEqual(list(self.folder.glob("*.txt")), [])
        for run in RUNS:
            with self.subTest(run=run):
                saved = "reset_b" in (self.folder / run).read_text()
                self.assertEqual(saved, run == "phase.sp")

    def test_swapped_outputs_are_caught(self):
        figures = self.run_driver("swapped")
        self.assertGreater(figures["gain_error_pct"], 190.0)
        self.assertLess(figures["average_p2ns"], 0)
        self.assertEqual(figures["frequency_sense"], 0)

    def test_failed_runs_fail(self):
        for mode, run in [
            ("exit", ""), ("error", ""), ("silent", ""), ("short", ""), ("flat", ""), ("stuck", ""),
            ("garbled", ""), ("error", "phase"), ("short", "phase"), ("stuck", "phase"), ("unknown", "phase"),
            ("held", "phase"), ("flat", "sense_slow"),
            ("exit", "parked_ref_high_div_low"), ("garbled", "parked_ref_low_div_high"),
        ]:
            with self.subTest(mode=mode, run=run), self.assertRaises(BenchError):
                self.run_driver(mode, run)
            self.assertNotIn(" = 0\n", self.printed)

    def test_waveforms_are_kept_when_a_measurement_fails(self):
        for mode, run, waves in [
            ("flat", "phase", "phase.txt"), ("stuck", "phase", "phase.txt"), ("held", "phase", "phase.txt"),
            ("short", "sense_fast", "sense_fast.txt"),
        ]:
            with self.subTest(mode=mode, run=run), self.assertRaises(BenchError):
                self.run_driver(mode, run)
            self.assertTrue((self.folder / waves).is_file())

    def test_missing_inputs_fail(self):
        (self.folder / "other.spice").write_text(NETLIST.replace("pfd ref", "pfd_core ref"))
        (self.folder / "ports.spice").write_text(NETLIST.replace(" dnb ", " "))
        for name, value in [
            ("SIGNOFF_NETLIST", str(self.folder / "other.spice")),
            ("SIGNOFF_NETLIST", str(self.folder / "ports.spice")),
            ("SIGNOFF_HEADER", str(self.folder / "none.spice")),
            ("SIGNOFF_VDD", "high"),
        ]:
            with self.subTest(name=name, value=value), self.assertRaises(BenchError):
                self.run_driver(environment=dict(self.environment, **{name: value}))
            self.assertEqual(self.printed, "")
        for text in [DESIGN.replace('switch_load = "5 fF"\n', ""), DESIGN.replace("109.375 MHz", "fast")]:
            self.design.write_text(text)
            with self.subTest(text=text), self.assertRaises(BenchError):
                self.run_driver()
            self.assertEqual(self.printed, "")

    def test_missing_signoff_environment_fails(self):
        for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]:
            environment = {key: value for key, value in self.environment.items() if key != name}
            with self.subTest(name=name), self.assertRaises(BenchError):
                pfd.main(environment)

    def test_script_exits_1_on_a_bench_error(self):
        environment = {key: value for key, value in self.environment.items() if key != "SIGNOFF_NETLIST"}
        result = subprocess.run(
            [sys.executable, str(ROOT / "benches" / "pfd.py")], cwd=ROOT, env=environment,
            capture_output=True, text=True, check=False,
        )
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertTrue(result.stderr.startswith("pfd.py: "))


if __name__ == "__main__":
    unittest.main()
