#!/usr/bin/env python3
# ==============================================================================
# pfd.py    phase detector's pulses, gain, frequency sense and parked current
# ==============================================================================

import bisect
import contextlib
import math
import os
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import spice_text
from behavioural import rising_edges
from spice_text import (
    CAPACITANCE_UNITS, FREQUENCY_UNITS, BenchError, fill, instance_line, ngspice, quantity,
    signoff_paths, subckt_ports, supply_voltage,
)

CELL = "pfd"
INSTANCE = "Xpfd"
RESET = f"{INSTANCE.lower()}.reset_b"    # flip-flops' active-low reset, inside the instance
NETS = {
    "ref": "ref", "div": "div", "enable": "enable", "ref_pfd": "ref_pfd", "div_pfd": "div_pfd",
    "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vdd": "vdd_pfd", "vss": "0",
}
PHASE_NETS = ["ref", "div", "ref_pfd", "div_pfd", "up", "dn", RESET]
PULSE_NETS = ["up", "dn"]

# The phase run gives each phase error a single cycle and takes 2 ps steps.
# On the schematic at tt, a repeated cycle moved UP minus DN by 0.06 ps at
# most (-2 ns after +2 ns), and 1 ps steps moved it by 0.003 ps at +5 ps. The
# frequency runs' totals move by under 0.1 ns between 10 ps and 20 ps steps.
ENABLE_TIME = 0.5e-9       # s, enable starts to rise
SOURCE_EDGE = 50e-12       # s, edges of the ideal sources
FIRST_EDGE = 1.5e-9        # s, first rise of both sources
SKIPPED_PERIODS = 1        # reference periods after enable before the measured ones
CYCLES_PER_ERROR = 1       # reference cycles that each phase error holds in the phase run
ERROR_LIMIT = 0.25         # largest phase error against the reference period
SENSE_PERIODS = 32         # measured reference periods of a frequency run
TAIL = 0.1e-9              # s, run past the last measured period
PHASE_STEP = 2e-12         # s, largest time step of the phase run
SENSE_STEP = 20e-12        # s, largest time step of a frequency run
SWING_TOLERANCE = 0.1      # fraction of vdd that ref and div may miss at each rail

IN_PHASE = ("in_phase", 0.0)
GAIN_POINTS = [
    ("p5ps", 5e-12), ("m5ps", -5e-12), ("p100ps", 100e-12),
    ("m100ps", -100e-12), ("p2ns", 2e-9), ("m2ns", -2e-9),
]
HAND_POINT = ("p1ns", 1e-9)
PHASE_POINTS = [IN_PHASE] + GAIN_POINTS + [HAND_POINT]
SENSE_RATIOS = {"fast": Fraction(6, 5), "slow": Fraction(4, 5)}    # div's frequency against ref's
PARKED_LEVELS = ["low", "high"]

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "lo_pll.toml"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def design_values(text):
    """The reference frequency (Hz) and the switch load on each of up, upb, dn
    and dnb (F) from the design file."""
    try:
        design = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"design file: {error}") from error
    loop, pfd = design.get("loop"), design.get("pfd")
    if not isinstance(loop, dict) or "reference" not in loop:
        raise BenchError("design file has no [loop] reference")
    if not isinstance(pfd, dict) or "switch_load" not in pfd:
        raise BenchError("design file has no [pfd] switch_load")
    reference = quantity(loop["reference"], FREQUENCY_UNITS, "[loop] reference")
    load = quantity(pfd["switch_load"], CAPACITANCE_UNITS, "[pfd] switch_load")
    return reference, load


def pfd_line(ports):
    """The phase detector's instance, its ports mapped by name."""
    return instance_line(ports, NETS, CELL, INSTANCE)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def piecewise_source(rises, high):
    """A source from 0 to vdd that rises at each of rises (s) and falls high
    later, with SOURCE_EDGE edges. The times are exact fractions, so that
    corners of ref and div that coincide are written alike. Where they differ
    in the last digit instead, ngspice stops on a time step too small."""
    if not rises:
        raise BenchError("the source never rises")
    edge = Fraction(SOURCE_EDGE)
    corners = [(Fraction(0), "0")]
    for rise in rises:
        corners += [(rise, "0"), (rise + edge, "{vdd}"), (rise + high, "{vdd}"), (rise + high + edge, "0")]
    for (early, _), (late, _) in zip(corners, corners[1:]):
        if late <= early:
            raise BenchError(f"the source has a corner at {float(late):.6e} s, not after {float(early):.6e} s")
    return "pwl(" + " ".join(f"{float(time):.9e} {level}" for time, level in corners) + ")"


def phase_errors(points, repeats=CYCLES_PER_ERROR):
    """div's phase error in each reference cycle of the phase run: in phase
    for the skipped cycles, then each point's error for repeats cycles."""
    if repeats < 1 or not points:
        raise BenchError(f"{len(points)} phase points of {repeats} cycles each")
    return [0.0] * SKIPPED_PERIODS + [error for _, error in points for _ in range(repeats)]


def phase_sources(reference, errors):
    """ref's and div's sources of the phase run at the reference frequency,
    div's rise in each cycle lagging ref's by errors[cycle] (s)."""
    for error in errors:
        if abs(error) > ERROR_LIMIT / reference:
            raise BenchError(f"a phase error of {error:.4e} s is beyond a quarter of the period")
    period = 1 / Fraction(reference)
    ref = [Fraction(FIRST_EDGE) + cycle * period for cycle in range(len(errors))]
    div = [rise + Fraction(error) for rise, error in zip(ref, errors)]
    return piecewise_source(ref, period / 2), piecewise_source(div, period / 2)


def sense_sources(reference, ratio, stop):
    """ref's and div's sources up to stop, div at ratio times the reference
    frequency, both rising first at FIRST_EDGE."""
    if ratio <= 0:
        raise BenchError(f"div runs at {ratio} times the reference frequency")
    sources = []
    for multiple in [Fraction(1), Fraction(ratio)]:
        period = 1 / (Fraction(reference) * multiple)
        count = math.ceil((Fraction(stop) - Fraction(FIRST_EDGE)) / period)
        rises = [Fraction(FIRST_EDGE) + index * period for index in range(count)]
        sources.append(piecewise_source(rises, period / 2))
    return tuple(sources)


OPERATING_POINT = "save i(vpfd)\noption noopiter\nop\nprint i(vpfd)"


def parked_sources(ref_level, div_level):
    levels = {"low": "dc 0", "high": "dc {vdd}"}
    if ref_level not in levels or div_level not in levels:
        raise BenchError(f"ref and div park high or low, not {ref_level} and {div_level}")
    return levels[ref_level], levels[div_level]


def enable_rising():
    return f"pwl(0 0 {ENABLE_TIME:.9e} 0 {ENABLE_TIME + SOURCE_EDGE:.9e} {{vdd}})"


def reference_edge(reference, cycle):
    """Start of the rise of ref's source in a reference cycle of the phase run."""
    return FIRST_EDGE + cycle / reference


def cycle_windows(reference, count, repeats=CYCLES_PER_ERROR):
    """Start and end of the measured cycle of each of count phase points, the
    last of the point's repeats. A window reaches half a period either side
    of ref's edge. The edges of a cycle lie within a quarter period of ref's,
    so both pulses of the cycle start inside its window whichever input
    leads, and those of the cycles either side start outside."""
    if count < 1 or repeats < 1:
        raise BenchError(f"{count} phase points of {repeats} cycles each")
    half = 0.5 / reference
    cycles = [SKIPPED_PERIODS + point * repeats + repeats - 1 for point in range(count)]
    return [(reference_edge(reference, cycle) - half, reference_edge(reference, cycle) + half) for cycle in cycles]


def measured_periods(reference, count):
    """Start and end of each measured period of a frequency run, after the
    skipped ones. A period starts 1 ns before both sources' first edge."""
    period = 1 / reference
    first = ENABLE_TIME + SKIPPED_PERIODS * period
    return [(first + index * period, first + (index + 1) * period) for index in range(count)]


def stop_time(windows):
    """The run ends a little after the last window, so that the rounded stop
    time in the deck cannot cut the window short."""
    return windows[-1][1] + TAIL


def transient_lines(nets, step, stop, waves):
    vectors = " ".join(f"v({net})" for net in nets)
    return "\n".join([
        f"save {vectors}",
        f"tran {step:.6e} {stop:.9e} 0 {step:.6e}",
        f"wrdata {waves} {vectors}",
    ])


def deck(template, header, netlist, pfd, sources, enable, load, run):
    values = {
        "HEADER": str(header),
        "NETLIST": str(netlist),
        "SOURCE_REF": sources[0],
        "SOURCE_DIV": sources[1],
        "ENABLE": enable,
        "PFD": pfd,
        "LOAD": f"{load:.6e}",
        "RUN": run,
    }
    return fill(template, values)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def waveforms(text, nets):
    """Time and each net's voltage, by name, from wrdata's columns."""
    times, columns = spice_text.wrdata_columns(text, [f"v({net})" for net in nets])
    return times, {net: columns[f"v({net})"] for net in nets}


def falling_edges(times, values, threshold):
    """Times at which the waveform falls through the threshold. A point on the
    threshold counts as high, as in rising_edges, so that rising and falling
    edges alternate."""
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before >= threshold > after:
            fraction = (before - threshold) / (before - after)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def check_swing(name, values, vdd):
    if min(values) > SWING_TOLERANCE * vdd or max(values) < (1 - SWING_TOLERANCE) * vdd:
        raise BenchError(f"{name} swings from {min(values):.3f} V to {max(values):.3f} V, not rail to rail")


def one_per_period(name, edges, periods):
    """The one rising edge of each measured period."""
    found = []
    for number, (start, end) in enumerate(periods, start=1):
        inside = [edge for edge in edges if start <= edge < end]
        if len(inside) != 1:
            raise BenchError(f"{name} rises {len(inside)} times in measured period {number}, not once")
        found.extend(inside)
    return found


# ------------------------------------------------------------------------------
# Pulses and delays
# ------------------------------------------------------------------------------

def pulse_widths(name, rises, falls, periods):
    """Width of the one pulse that starts in each measured period, from its
    rising edge to the falling edge that follows."""
    widths = []
    for rise in one_per_period(name, rises, periods):
        index = bisect.bisect_right(falls, rise)
        if index == len(falls):
            raise BenchError(f"{name}'s pulse from {rise:.6e} s does not fall before the run ends")
        widths.append(falls[index] - rise)
    return widths


def pulse_minimum(up_widths, down_widths):
    """The shortest UP or DN pulse, in ps."""
    if not up_widths or not down_widths:
        raise BenchError("no UP or no DN pulse to measure")
    return min(up_widths + down_widths) * 1e12


def delays(name, inputs, outputs):
    """From each input edge to the output's next rising edge."""
    found = []
    for edge in inputs:
        index = bisect.bisect_right(outputs, edge)
        if index == len(outputs):
            raise BenchError(f"{name} does not rise after its input's edge at {edge:.6e} s")
        found.append(outputs[index] - edge)
    return found


def path_figures(ref_delays, div_delays):
    """The enable gates' largest delays and their largest difference, in ps."""
    if not ref_delays or len(ref_delays) != len(div_delays):
        raise BenchError(f"{len(ref_delays)} delays of ref_pfd against {len(div_delays)} of div_pfd")
    return {
        "path_skew_ps": max(abs(ref - div) for ref, div in zip(ref_delays, div_delays)) * 1e12,
        "ref_delay_ps": max(ref_delays) * 1e12,
        "div_delay_ps": max(div_delays) * 1e12,
    }


def reset_delay(up_rises, down_rises, reset_falls, window):
    """From the later of UP's and DN's rising edges in the window to the next
    falling edge of reset_b inside it, in ps."""
    later = max(one_per_period("up", up_rises, [window]) + one_per_period("dn", down_rises, [window]))
    index = bisect.bisect_right(reset_falls, later)
    if index == len(reset_falls) or reset_falls[index] >= window[1]:
        raise BenchError(f"reset_b does not fall between {later:.6e} s and {window[1]:.6e} s")
    return (reset_falls[index] - later) * 1e12


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

def average_output(up_widths, down_widths, period):
    """Mean of UP minus DN over the measured periods, as a fraction of a period."""
    if not up_widths or len(up_widths) != len(down_widths):
        raise BenchError(f"{len(up_widths)} UP pulses against {len(down_widths)} DN pulses")
    return (sum(up_widths) - sum(down_widths)) / (len(up_widths) * period)


def gain_deviation(average, error, period):
    """|measured - ideal| / |ideal| in %, the ideal being error / period."""
    ideal = error / period
    if ideal == 0:
        raise BenchError("no gain at a zero phase error")
    return abs(average - ideal) / abs(ideal) * 100


def gain_figures(averages, period, points=GAIN_POINTS):
    """Each point's average and the worst deviation over the points."""
    if set(averages) != {label for label, _ in points}:
        raise BenchError(f"averages at {' '.join(sorted(averages))}, not at every gain point")
    figures = {"gain_error_pct": max(gain_deviation(averages[label], error, period) for label, error in points)}
    figures.update({f"average_{label}": averages[label] for label, _ in points})
    return figures


# ------------------------------------------------------------------------------
# Frequency sense
# ------------------------------------------------------------------------------

def high_time(times, values, threshold, start, end):
    """Time that a piecewise-linear waveform spends at or above the threshold
    between start and end."""
    if not times[0] <= start < end <= times[-1]:
        raise BenchError(f"the window from {start:.4e} s to {end:.4e} s is not inside the run")
    total = 0.0
    for index in range(1, len(times)):
        early, late = times[index - 1], times[index]
        before, after = values[index - 1], values[index]
        if late <= start or early >= end or late == early:
            continue
        if before >= threshold and after >= threshold:
            high = (early, late)
        elif before < threshold and after < threshold:
            continue
        else:
            crossing = early + (threshold - before) / (after - before) * (late - early)
            high = (crossing, late) if after >= threshold else (early, crossing)
        total += max(0.0, min(high[1], end) - max(high[0], start))
    return total


def frequency_sense(fast, slow):
    """1 where DN is high longer than UP with div fast, and UP longer than DN
    with div slow, else 0. Each argument is (UP's total, DN's total)."""
    return 1 if fast[1] > fast[0] and slow[0] > slow[1] else 0


def sense_figures(totals):
    figures = {"frequency_sense": frequency_sense(totals["fast"], totals["slow"])}
    for speed in SENSE_RATIOS:
        figures[f"{speed}_up_ns"] = totals[speed][0] * 1e9
        figures[f"{speed}_dn_ns"] = totals[speed][1] * 1e9
    return figures


# ------------------------------------------------------------------------------
# Parked current
# ------------------------------------------------------------------------------

def printed_current(log):
    return spice_text.printed_current(log, "vpfd")


def parked_figure(currents):
    """The largest magnitude of the parked currents, in uA."""
    if not currents:
        raise BenchError("no parked current")
    return {"parked_ua": max(abs(current) for current in currents) * 1e6}


def report(values):
    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, template, header, netlist, pfd, folder, reference, load, vdd):
        self.template = template
        self.header = header
        self.netlist = netlist
        self.pfd = pfd
        self.folder = folder
        self.reference = reference
        self.load = load
        self.vdd = vdd

    @contextlib.contextmanager
    def named(self, name):
        """Names the run and its log in a bench error."""
        try:
            yield
        except BenchError as error:
            raise BenchError(f"{name}: {error}; see {self.folder / (name + '.log')}") from error

    def transient(self, name, sources, nets, step, stop):
        """Waveforms of one run and each net's rising and falling edges. The
        waveform file is kept until the run has been measured."""
        waves = self.folder / f"{name}.txt"
        waves.unlink(missing_ok=True)
        run = transient_lines(nets, step, stop, waves.name)
        ngspice(self.folder, name, deck(self.template, self.header, self.netlist, self.pfd,
                                        sources, enable_rising(), self.load, run))
        with self.named(name):
            if not waves.is_file():
                raise BenchError("ngspice wrote no waveforms")
            times, voltages = waveforms(waves.read_text(), nets)
            if times[-1] < stop * (1 - 1e-6):
                raise BenchError(f"the run stopped at {times[-1]:.6e} s, before {stop:.6e} s")
        threshold = self.vdd / 2
        rises = {net: rising_edges(times, voltages[net], threshold) for net in nets}
        falls = {net: falling_edges(times, voltages[net], threshold) for net in nets}
        return waves, times, voltages, rises, falls

    def phase(self):
        """Figures of every phase point from one run, div's edge in each
        cycle lagging ref's by the cycle's phase error: the least pulse width,
        the enable gates' delays and the reset delay in phase, and each other
        point's mean of UP minus DN as a fraction of the period."""
        name = "phase"
        period = 1 / self.reference
        windows = cycle_windows(self.reference, len(PHASE_POINTS))
        sources = phase_sources(self.reference, phase_errors(PHASE_POINTS))
        waves, _, voltages, rises, falls = self.transient(
            name, sources, PHASE_NETS, PHASE_STEP, stop_time(windows))
        with self.named(name):
            check_swing("ref", voltages["ref"], self.vdd)
            check_swing("div", voltages["div"], self.vdd)
            up_widths = pulse_widths("up", rises["up"], falls["up"], windows)
            down_widths = pulse_widths("dn", rises["dn"], falls["dn"], windows)

            # In phase, the first point
            ref_delays = delays("ref_pfd", one_per_period("ref", rises["ref"], windows[:1]), rises["ref_pfd"])
            div_delays = delays("div_pfd", one_per_period("div", rises["div"], windows[:1]), rises["div_pfd"])
            figures = {"pulse_min_ps": pulse_minimum(up_widths[:1], down_widths[:1])}
            figures.update(path_figures(ref_delays, div_delays))
            figures["reset_delay_ps"] = reset_delay(rises["up"], rises["dn"], falls[RESET], windows[0])

            # Phase errors
            averages = {
                label: average_output([up], [down], period)
                for (label, _), up, down in zip(PHASE_POINTS[1:], up_widths[1:], down_widths[1:])
            }
        waves.unlink()
        return figures, averages

    def totals(self, speed):
        """Total times that UP and DN are high over the measured periods, div
        at SENSE_RATIOS[speed] times the reference frequency."""
        name = f"sense_{speed}"
        periods = measured_periods(self.reference, SENSE_PERIODS)
        stop = stop_time(periods)
        sources = sense_sources(self.reference, SENSE_RATIOS[speed], stop)
        waves, times, voltages, rises, _ = self.transient(name, sources, PULSE_NETS, SENSE_STEP, stop)
        start, end = periods[0][0], periods[-1][1]
        with self.named(name):
            for net in PULSE_NETS:
                if not any(start <= edge < end for edge in rises[net]):
                    raise BenchError(f"{net} never rises in the measured periods")
            totals = tuple(high_time(times, voltages[net], self.vdd / 2, start, end) for net in PULSE_NETS)
        waves.unlink()
        return totals

    def parked(self, ref_level, div_level):
        # ngspice's first Newton solve of the latches can stop on a state that
        # is no solution (0.7 mA flowing back into the supply at ss_hot), so
        # the operating point starts from gmin stepping, which agrees with
        # the KLU solver at every corner and parked level
        name = f"parked_ref_{ref_level}_div_{div_level}"
        text = deck(self.template, self.header, self.netlist, self.pfd, parked_sources(ref_level, div_level),
                    "dc 0", self.load, OPERATING_POINT)
        log = ngspice(self.folder, name, text)
        with self.named(name):
            return printed_current(log)


def main(environment):
    header, netlist, folder = signoff_paths(environment)

    vdd = supply_voltage(environment)
    reference, load = design_values(DESIGN.read_text())
    pfd = pfd_line(subckt_ports(netlist.read_text(), CELL))
    template = (ROOT / "benches" / "pfd.sp").read_text()
    bench = Bench(template, header, netlist, pfd, folder, reference, load, vdd)

    # In phase and gain
    figures, averages = bench.phase()
    report(figures)
    report(gain_figures({label: averages[label] for label, _ in GAIN_POINTS}, 1 / reference))

    # Hand check at 1 ns
    label, _ = HAND_POINT
    report({f"average_{label}": averages[label]})

    # Frequency sense
    report(sense_figures({speed: bench.totals(speed) for speed in SENSE_RATIOS}))

    # Parked inputs
    report(parked_figure([bench.parked(ref, div) for ref in PARKED_LEVELS for div in PARKED_LEVELS]))


if __name__ == "__main__":
    try:
        main(os.environ)
    except (BenchError, OSError) as error:
        print(f"pfd.py: {error}", file=sys.stderr)
        sys.exit(1)
