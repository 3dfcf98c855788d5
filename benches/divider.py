#!/usr/bin/env python3
# ==============================================================================
# divider.py    divider's top frequency, supply and parked currents
# ==============================================================================
# Run by signoff as a command bench on the divider, once for each corner. The
# modulus comes from the design file. Edges are taken at half of SIGNOFF_VDD,
# which must be the header's vdd.

import bisect
import os
import sys
import tomllib
from pathlib import Path

import spice_text
from behavioural import rising_edges
from spice_text import (
    BenchError, fill, instance_line, ngspice, signoff_paths, subckt_ports, supply_voltage,
)

CELL = "divider"
NETS = {
    "clk_p": "clk_p", "clk_n": "clk_n", "enable": "enable", "div": "div",
    "vdd": "vdd_divider", "vss": "0",
}
COLUMNS = ["time", "v(clk_p)", "v(div)", "i(vdivider)"]

BOTTOM_GHZ = 2.0
TOP_GHZ = 12.0
STEPS = 7                  # bisection steps between the bottom and the top
INPUT_GHZ = 3.5            # input of the supply run
HALF_GHZ = INPUT_GHZ / 2   # input of the second supply run

ENABLE_TIME = 0.5e-9       # s, enable rises
ENABLE_EDGE = 20e-12       # s
EDGE_FRACTION = 0.1        # clock edge against the input period
EDGE_LIMIT = 20e-12        # s, longest clock edge
STEP_FRACTION = 1 / 40     # largest time step against the input period
RUN_PERIODS = 6            # output periods simulated after enable
LATENCY = 1e-9             # s, allowance for the delay from clk_p to div

SKIPPED_EDGES = 1          # output edges after enable before the measured periods
MEASURED_PERIODS = 4
CURRENT_SKIPPED = 3        # output periods after enable before the current's window
CURRENT_PERIODS = 2
PERIOD_TOLERANCE = 0.01    # relative error of the clock's mean period
SWING_TOLERANCE = 0.1      # fraction of vdd that the clock may miss at each rail

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def design_modulus(text):
    """The divider's modulus, [loop] modulus of the design file."""
    try:
        design = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"design file: {error}") from error
    loop = design.get("loop")
    modulus = loop.get("modulus") if isinstance(loop, dict) else None
    if isinstance(modulus, bool) or not isinstance(modulus, int) or modulus < 2:
        raise BenchError(f"design file has no whole [loop] modulus of at least 2: {modulus!r}")
    return modulus


def divider_line(ports):
    """The divider's instance, its ports mapped by name."""
    return instance_line(ports, NETS, CELL, "Xdivider")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def clock_edge(period):
    return min(period * EDGE_FRACTION, EDGE_LIMIT)


def clock_sources(frequency):
    """Complementary pulses of clk_p's and clk_n's ideal sources."""
    period = 1 / frequency
    edge = clock_edge(period)
    timing = f"0 {edge:.6e} {edge:.6e} {period / 2 - edge:.6e} {period:.6e}"
    return f"pulse(0 {{vdd}} {timing})", f"pulse({{vdd}} 0 {timing})"


def parked_sources(level):
    if level == "high":
        return "dc {vdd}", "dc 0"
    if level == "low":
        return "dc 0", "dc {vdd}"
    raise BenchError(f"the clock parks high or low, not {level}")


def enable_rising():
    return f"pwl(0 0 {ENABLE_TIME:.6e} 0 {ENABLE_TIME + ENABLE_EDGE:.6e} {{vdd}})"


def stop_time(frequency, modulus):
    return ENABLE_TIME + RUN_PERIODS * modulus / frequency + LATENCY


def transient_lines(frequency, modulus, waves):
    step = STEP_FRACTION / frequency
    return "\n".join([
        f"tran {step:.6e} {stop_time(frequency, modulus):.6e} 0 {step:.6e}",
        f"wrdata {waves} {' '.join(COLUMNS[1:])}",
    ])


def deck(template, header, netlist, divider, sources, enable, run):
    values = {
        "HEADER": str(header),
        "NETLIST": str(netlist),
        "SOURCE_P": sources[0],
        "SOURCE_N": sources[1],
        "ENABLE": enable,
        "DIVIDER": divider,
        "RUN": run,
    }
    return fill(template, values)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def waveforms(text):
    """Time, v(clk_p), v(div) and i(vdivider) from wrdata's columns."""
    times, columns = spice_text.wrdata_columns(text, COLUMNS[1:])
    return [times] + [columns[name] for name in COLUMNS[1:]]


def check_clock(clock, edges, frequency, vdd):
    """clk_p must swing from rail to rail at the source's frequency, or the
    bench itself is broken and no count of the divider means anything."""
    if min(clock) > SWING_TOLERANCE * vdd or max(clock) < (1 - SWING_TOLERANCE) * vdd:
        raise BenchError(f"clk_p swings from {min(clock):.3f} V to {max(clock):.3f} V, not rail to rail")
    if len(edges) < 2:
        raise BenchError(f"clk_p has {len(edges)} rising edges")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if abs(period * frequency - 1) > PERIOD_TOLERANCE:
        raise BenchError(f"clk_p's period is {period:.4e} s, not {1 / frequency:.4e} s")


# ------------------------------------------------------------------------------
# Division
# ------------------------------------------------------------------------------

def edges_after_enable(edges):
    return [edge for edge in edges if edge > ENABLE_TIME]


def output_periods(output_edges, skipped=SKIPPED_EDGES, count=MEASURED_PERIODS):
    """Up to count whole output periods, from the output edge that follows
    the skipped ones after enable."""
    after = edges_after_enable(output_edges)[skipped:skipped + count + 1]
    return list(zip(after, after[1:]))


def division_fault(clock_edges, output_edges, modulus):
    """Why the divider does not divide exactly, or None where it does. Each
    measured output period must hold exactly modulus rising edges of clk_p,
    counted from the period's start up to its end. A divider that stalls
    leaves too few periods, which is a failure to divide and not of the bench."""
    periods = output_periods(output_edges)
    for number, (start, end) in enumerate(periods, start=1):
        count = bisect.bisect_left(clock_edges, end) - bisect.bisect_left(clock_edges, start)
        if count != modulus:
            return f"output period {number} holds {count} rising edges of clk_p, not {modulus}"
    if len(periods) < MEASURED_PERIODS:
        return f"{len(periods)} whole output periods after enable, not {MEASURED_PERIODS}"
    return None


def output_frequency(output_edges):
    periods = output_periods(output_edges)
    if not periods:
        raise BenchError("no whole output period after enable")
    return len(periods) / (periods[-1][1] - periods[0][0])


def highest_passing(divides, bottom=BOTTOM_GHZ, top=TOP_GHZ, steps=STEPS):
    """The highest frequency at which divides holds, by bisection with a fixed
    count of steps. The bottom and the top are tried only when every step
    went the same way: 0 where the bottom fails too, the top where it passes."""
    low, high = bottom, top
    for _ in range(steps):
        middle = (low + high) / 2
        if divides(middle):
            low = middle
        else:
            high = middle
    if low == bottom:
        return bottom if divides(bottom) else 0.0
    if high == top and divides(top):
        return top
    return low


# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

def mean_between(times, values, start, end):
    """Mean of a piecewise-linear waveform from start to end."""
    if not times[0] <= start < end <= times[-1]:
        raise BenchError(f"the window from {start:.4e} s to {end:.4e} s is not inside the run")
    area = 0.0
    for index in range(1, len(times)):
        early, late = times[index - 1], times[index]
        left, right = max(early, start), min(late, end)
        if right <= left:
            continue
        slope = (values[index] - values[index - 1]) / (late - early)
        at_left = values[index - 1] + slope * (left - early)
        at_right = values[index - 1] + slope * (right - early)
        area += (at_left + at_right) / 2 * (right - left)
    return area / (end - start)


def supply_window(frequency, modulus):
    """Start and end of the current's window: two output periods from the
    third after enable. A whole number of output periods gives the same mean
    wherever the output's phase falls."""
    period = modulus / frequency
    start = ENABLE_TIME + CURRENT_SKIPPED * period
    return start, start + CURRENT_PERIODS * period


def supply_current(times, current, frequency, modulus):
    """Mean current that the divider draws from its supply, in A. vdivider's
    branch current is negative while it delivers current."""
    drawn = -mean_between(times, current, *supply_window(frequency, modulus))
    if drawn <= 0:
        raise BenchError(f"the divider draws {drawn:.4e} A from its supply")
    return drawn


def parked_figures(high, low):
    """Magnitudes of the parked currents in uA, and the larger."""
    figures = {"parked_high_ua": abs(high) * 1e6, "parked_low_ua": abs(low) * 1e6}
    figures["parked_ua"] = max(figures.values())
    return figures


def printed_current(log):
    return spice_text.printed_current(log, "vdivider")


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, template, header, netlist, divider, folder, modulus, vdd):
        self.template = template
        self.header = header
        self.netlist = netlist
        self.divider = divider
        self.folder = folder
        self.modulus = modulus
        self.vdd = vdd
        self.trials = 0

    def transient(self, name, frequency):
        """Edges of clk_p and div and the waveforms of one run at an input frequency."""
        waves = self.folder / f"{name}.txt"
        waves.unlink(missing_ok=True)
        run = transient_lines(frequency, self.modulus, waves.name)
        text = deck(self.template, self.header, self.netlist, self.divider,
                    clock_sources(frequency), enable_rising(), run)
        ngspice(self.folder, name, text)
        stop = stop_time(frequency, self.modulus)
        try:
            if not waves.is_file():
                raise BenchError("ngspice wrote no waveforms")
            times, clock, output, current = waveforms(waves.read_text())
            if times[-1] < stop * (1 - 1e-6):
                raise BenchError(f"the run stopped at {times[-1]:.6e} s, before {stop:.6e} s")
            clock_edges = rising_edges(times, clock, self.vdd / 2)
            check_clock(clock, clock_edges, frequency, self.vdd)
        except BenchError as error:
            raise BenchError(f"{name}: {error}; see {self.folder / (name + '.log')}") from error
        return waves, times, clock_edges, rising_edges(times, output, self.vdd / 2), current

    def divides(self, ghz):
        """One trial of the search. Its waveforms are kept where it fails."""
        self.trials += 1
        name = f"trial{self.trials}_{ghz:g}ghz"
        waves, _, clock_edges, output_edges, _ = self.transient(name, ghz * 1e9)
        fault = division_fault(clock_edges, output_edges, self.modulus)
        if fault:
            print(f"divider.py: {name}: does not divide: {fault}", file=sys.stderr)
            return False
        waves.unlink()
        print(f"divider.py: {name}: divides by {self.modulus}", file=sys.stderr)
        return True

    def supply(self):
        """The current at the input frequency, and the output frequency where
        the divider divides exactly there; f_max says where it does not."""
        frequency = INPUT_GHZ * 1e9
        waves, times, clock_edges, output_edges, current = self.transient("supply", frequency)
        figures = {"supply_ma": supply_current(times, current, frequency, self.modulus) * 1e3, "input_ghz": INPUT_GHZ}
        fault = division_fault(clock_edges, output_edges, self.modulus)
        if fault:
            print(f"divider.py: the divider does not divide at {INPUT_GHZ} GHz: {fault}; see {waves}", file=sys.stderr)
            return figures
        figures["output_mhz"] = output_frequency(output_edges) / 1e6
        waves.unlink()
        return figures

    def current(self, ghz, name):
        """The current in mA at an input frequency, whether or not the
        divider divides there."""
        frequency = ghz * 1e9
        waves, times, _, _, current = self.transient(name, frequency)
        drawn = supply_current(times, current, frequency, self.modulus) * 1e3
        waves.unlink()
        return drawn

    def parked(self, level):
        text = deck(self.template, self.header, self.netlist, self.divider,
                    parked_sources(level), "dc 0", "op\nprint i(vdivider)")
        return printed_current(ngspice(self.folder, f"parked_{level}", text))


def main(environment):
    header, netlist, folder = signoff_paths(environment)

    modulus = design_modulus((ROOT / "designs" / "lo_pll.toml").read_text())
    divider = divider_line(subckt_ports(netlist.read_text(), CELL))
    template = (ROOT / "benches" / "divider.sp").read_text()
    bench = Bench(template, header, netlist, divider, folder, modulus, supply_voltage(environment))

    # Top frequency
    f_max = highest_passing(bench.divides)
    if f_max == 0:
        print(f"divider.py: the divider does not divide at {BOTTOM_GHZ} GHz, the bottom of the search",
              file=sys.stderr)
    elif f_max == TOP_GHZ:
        print(f"divider.py: the divider divides at {TOP_GHZ} GHz, the top of the search", file=sys.stderr)
    report({"f_max_ghz": f_max})

    # Supply at the input frequency
    report(bench.supply())

    # Parked clock
    report(parked_figures(bench.parked("high"), bench.parked("low")))

    # Supply at half the input frequency, for the hand check of the switched
    # capacitance by the current's change with frequency
    report({"half_supply_ma": bench.current(HALF_GHZ, "half_supply")})


if __name__ == "__main__":
    try:
        main(os.environ)
    except (BenchError, OSError) as error:
        print(f"divider.py: {error}", file=sys.stderr)
        sys.exit(1)
