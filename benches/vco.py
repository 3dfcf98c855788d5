#!/usr/bin/env python3
# ==============================================================================
# vco.py    ring VCO's tuning range, gain, swing and current
# ==============================================================================

import bisect
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import spice_text
from behavioural import rising_edges
from pfd import falling_edges
from spice_text import (
    CAPACITANCE_UNITS, FREQUENCY_UNITS, NUMBER, BenchError, fill, instance_line, ngspice, quantity,
    signoff_paths, subckt_ports, supply_voltage,
)

CELL = "ring_vco"
INSTANCE = "Xvco"
DIVIDER_CELL = "divider"
DIVIDER_INSTANCE = "Xdivider"
NETS = {
    "vctrl": "vctrl", "enable": "enable", "clk_p": "clk_p", "clk_n": "clk_n", "out_p": "out_p",
    "out_n": "out_n", "vdd": "vdd_core", "vdd_buffer": "vdd_buffer", "vss": "0",
}
DIVIDER_NETS = {
    "clk_p": "clk_p", "clk_n": "clk_n", "enable": "enable_divider", "div": "div", "vdd": "vdd_divider", "vss": "0",
}
KICK_NETS = ("ring1_p", "ring1_n")     # first ring cell's outputs, inside the instance

# Every hold of a run has one length, and the figures of a hold come from its
# last part. The first hold of each run lets the ring start and is not
# measured. At the bench's largest step the frequency at one point moved by
# less than 0.1% against a 1 ps run (README section 10.3).
HOLD = 2.5e-9              # s, each level of vctrl
SETTLE = 1e-9              # s, from the start of a hold to its window
ENABLE_TIME = 0.1e-9       # s, the divider's enable starts to rise in hold 0
ENABLE_EDGE = 50e-12       # s
KICK_DELAY = 0.2e-9        # s, from the start of a hold to its kick
KICK_CURRENT = 20e-6       # A, into one side of the first cell and out of the other
KICK_WIDTH = 20e-12        # s
LARGEST_STEP = 3e-12       # s
DIVIDER_HOLDS = 11         # holds at VDD, for two whole divider periods from 3.8 GHz
MIN_PERIODS = 3            # periods in a window that make an oscillation
REGULARITY = 0.02          # largest deviation of a period from the window's mean
COVER = 1.5                # periods from a rise to either end of a window
SWING = 0.1                # fraction of VDD within which an output reaches each rail

# Levels in mV, so that each is exact
STAIRCASE = range(300, 901, 10)
POINTS = range(350, 901, 50)
TABLE_LEVELS = (300, 450, 600, 750, 900)
HIGH_LEVEL = 900
KVCO_OFFSET = 10

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "lo_pll.toml"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def design_values(text):
    """The VCO's target frequency (Hz), its divider's modulus and the load on
    each of out_p and out_n (F) from the design file."""
    try:
        design = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"design file: {error}") from error
    loop, vco = design.get("loop"), design.get("ring_vco")
    if not isinstance(loop, dict) or "reference" not in loop or "modulus" not in loop:
        raise BenchError("design file has no [loop] reference and modulus")
    if not isinstance(vco, dict) or "output_load" not in vco:
        raise BenchError("design file has no [ring_vco] output_load")
    modulus = loop["modulus"]
    if not isinstance(modulus, int) or isinstance(modulus, bool) or modulus < 2:
        raise BenchError(f"design file has a garbled [loop] modulus: {modulus!r}")
    reference = quantity(loop["reference"], FREQUENCY_UNITS, "[loop] reference")
    load = quantity(vco["output_load"], CAPACITANCE_UNITS, "[ring_vco] output_load")
    return reference * modulus, modulus, load


def kick_lines(netlist_text, delay=KICK_DELAY, period=HOLD):
    """Two pulse sources that move charge from one side of the first ring cell
    to the other, delay into every period, by default early in every hold.
    The extraction keeps the nets' names only where the layout matches its
    schematic."""
    for net in KICK_NETS:
        if not spice_text.has_net(netlist_text, net):
            raise BenchError(f"the extracted {CELL} has no net {net} for the kick")
    pulse = f"pulse(0 {KICK_CURRENT:.6e} {delay:.6e} 5e-12 5e-12 {KICK_WIDTH:.6e} {period:.6e})"
    instance = INSTANCE.lower()
    return "\n".join([
        f"Ikick_p 0 {instance}.{KICK_NETS[0]} {pulse}",
        f"Ikick_n {instance}.{KICK_NETS[1]} 0 {pulse}",
    ])


# ------------------------------------------------------------------------------
# Holds
# ------------------------------------------------------------------------------
# Hold 0 of each run lets the ring start at the run's first level. Hold h
# spans h * HOLD to (h + 1) * HOLD and its window the part after SETTLE.

def window(hold):
    start = hold * HOLD
    return start + SETTLE, start + HOLD


def enable_rising():
    """The divider's enable: low at the operating point, where the balanced
    ring leaves the clock buffers at their threshold and a running divider's
    latches would have no solution, then high."""
    return f"pwl(0 0 {ENABLE_TIME:.9e} 0 {ENABLE_TIME + ENABLE_EDGE:.9e} {{vdd}})"


def volts(millivolts):
    return millivolts / 1000


def regular_rises(times, values, threshold, span):
    """The rises through the threshold inside the span and their mean
    period, or None unless there are at least MIN_PERIODS + 1 of them, with
    rises within COVER periods of both ends of the span and each period
    within REGULARITY of their mean."""
    start, end = span
    rises = [edge for edge in rising_edges(times, values, threshold) if start <= edge <= end]
    if len(rises) < MIN_PERIODS + 1:
        return None
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    mean = (rises[-1] - rises[0]) / len(periods)
    if max(abs(period - mean) for period in periods) > REGULARITY * mean:
        return None
    if rises[0] - start > COVER * mean or end - rises[-1] > COVER * mean:
        return None
    return rises, mean


def oscillation(times, values, span, vdd):
    """Frequency (Hz) of a steady oscillation in the span, or None. The output
    must rise regularly through VDD / 2 (regular_rises) and reach within
    SWING of each rail in every period."""
    found = regular_rises(times, values, vdd / 2, span)
    if found is None:
        return None
    rises, mean = found
    for inside in period_values(times, values, rises):
        if not inside or min(inside) > SWING * vdd or max(inside) < (1 - SWING) * vdd:
            return None
    return 1 / mean


def period_values(times, values, rises):
    """The samples of each period between successive rises."""
    for earlier, later in zip(rises, rises[1:]):
        yield values[bisect.bisect_left(times, earlier):bisect.bisect_right(times, later)]


def first_oscillating(frequencies):
    """Index and frequency of the first hold that oscillates, or None."""
    for index, frequency in enumerate(frequencies):
        if frequency is not None:
            return index, frequency
    return None


def crossing_level(points, target):
    """The control voltage (mV) at which the frequency first rises through the
    target, interpolated between the oscillating points (mV, Hz) in order of
    level. None where no pair of neighbours brackets it."""
    ordered = sorted((level, frequency) for level, frequency in points if frequency is not None)
    for (low, f_low), (high, f_high) in zip(ordered, ordered[1:]):
        if f_low <= target < f_high:
            return low + (target - f_low) / (f_high - f_low) * (high - low)
    return None


def gain(f_below, f_above, offset_mv):
    """Slope in GHz/V from the frequencies (Hz) offset_mv either side."""
    if f_below is None or f_above is None:
        raise BenchError("the VCO does not oscillate at both sides of its 3.5 GHz point")
    if offset_mv <= 0:
        raise BenchError(f"an offset of {offset_mv} mV")
    return (f_above - f_below) / (2 * offset_mv / 1000) / 1e9


def divider_ok(clock_rises, divider_rises, modulus, span):
    """1 where each of at least two whole divider periods inside the span
    holds exactly modulus clock rises, 0 otherwise."""
    start, end = span
    edges = [edge for edge in divider_rises if start <= edge <= end]
    if len(edges) < 3:
        return 0
    for earlier, later in zip(edges, edges[1:]):
        count = bisect.bisect_left(clock_rises, later) - bisect.bisect_left(clock_rises, earlier)
        if count != modulus:
            return 0
    return 1


def swing_ok(times, positive, negative, span, vdd):
    """1 where out_p and out_n each reach within SWING of both rails in every
    period of out_p inside the span, and out_n falls within a quarter period
    of each rise of out_p, 0 otherwise."""
    start, end = span
    rises = [edge for edge in rising_edges(times, positive, vdd / 2) if start <= edge <= end]
    falls = falling_edges(times, negative, vdd / 2)
    if len(rises) < MIN_PERIODS + 1:
        return 0
    quarter = (rises[-1] - rises[0]) / (len(rises) - 1) / 4
    for earlier, later in zip(rises, rises[1:]):
        low = bisect.bisect_left(times, earlier)
        high = bisect.bisect_right(times, later)
        for values in (positive, negative):
            inside = values[low:high]
            if not inside or min(inside) > SWING * vdd or max(inside) < (1 - SWING) * vdd:
                return 0
    for rise in rises:
        index = bisect.bisect_left(falls, rise - quarter)
        if index == len(falls) or falls[index] > rise + quarter:
            return 0
    return 1


def mean_current(times, currents, span):
    """Mean current drawn from a source over the span, in A. ngspice gives a
    source's current flowing into its positive node, so a supply reads
    negative."""
    start, end = span
    if not times[0] <= start < end <= times[-1]:
        raise BenchError(f"the span from {start:.4e} s to {end:.4e} s is not inside the run")
    total = 0.0
    for index in range(1, len(times)):
        early, late = max(times[index - 1], start), min(times[index], end)
        if late <= early:
            continue
        slope = (currents[index] - currents[index - 1]) / (times[index] - times[index - 1])
        at = lambda time: currents[index - 1] + slope * (time - times[index - 1])
        total += (at(early) + at(late)) / 2 * (late - early)
    return -total / (end - start)


def whole_periods(times, values, span, vdd):
    """The span from the first to the last rise of values inside it."""
    rises = [edge for edge in rising_edges(times, values, vdd / 2) if span[0] <= edge <= span[1]]
    if len(rises) < 2:
        raise BenchError("fewer than two rises to bound a current's window")
    return rises[0], rises[-1]


# ------------------------------------------------------------------------------
# Control scripts
# ------------------------------------------------------------------------------

def saved(nets, currents=()):
    return [f"v({net})" for net in nets] + [f"i({source})" for source in currents]


def pause_at(time):
    return [f"stop when time > {time:.9e}"]


def staircase_control(vdd, waves, vectors):
    """Hold 0 starts the ring at the first level; holds 1 to 61 climb the
    staircase until a window holds MIN_PERIODS + 1 rises of out_p that reach
    both rails; then each point of POINTS takes one hold and VDD takes
    DIVIDER_HOLDS. A ring that oscillates nowhere on the staircase is not
    held at the points, which lie on it. The run ends at the last
    breakpoint."""
    total = 1 + len(STAIRCASE) + len(POINTS) + DIVIDER_HOLDS
    threshold, low, high = vdd / 2, SWING * vdd, (1 - SWING) * vdd
    lines = [
        f"save {' '.join(vectors)}",
        "let hold = 1",
        "let steps = 0",
        "let found = 0",
        f"let level = {volts(STAIRCASE[0]):.3f}",
        f"let pause = {2 * HOLD:.9e}",
        "stop when time > $&pause",
        f"tran {LARGEST_STEP:.6e} {total * HOLD:.9e} 0 {LARGEST_STEP:.6e}",
        "delete all",
        f"repeat {len(STAIRCASE)}",
        "  if steps > 0",
        f"    let pause = (hold + 1) * {HOLD:.9e}",
        "    stop when time > $&pause",
        "    resume",
        "    delete all",
        "  end",
        "  let steps = steps + 1",
        f"  let from = hold * {HOLD:.9e} + {SETTLE:.9e}",
        "  let last = length(time) - 1",
        f"  let above = v(out_p) gt {threshold:.6f}",
        "  let inside = time[1,last] gt from",
        "  let rises = mean(((above[1,last] - above[0,last-1]) gt 0.5) * inside) * last",
        "  let bottom = vecmin(v(out_p) + ((time lt from) * 10))",
        "  let top = vecmax(v(out_p) - ((time lt from) * 10))",
        f"  if rises ge {MIN_PERIODS + 1}",
        f"    if bottom le {low:.6f}",
        f"      if top ge {high:.6f}",
        "        let found = 1",
        "        break",
        "      end",
        "    end",
        "  end",
        "  let hold = hold + 1",
        f"  let level = level + {STAIRCASE.step / 1000:.3f}",
        "  alter vctrl dc = $&level",
        "end",
        "echo staircase_steps = $&steps",
        "echo staircase_found = $&found",
    ]
    levels = [volts(level) for level in POINTS] + [vdd]
    lengths = [1] * len(POINTS) + [DIVIDER_HOLDS]
    lines += ["let next = steps + 1", "if found eq 1"]
    for level, length in zip(levels, lengths):
        lines += [
            f"  alter vctrl dc = {level:.6f}",
            f"  let pause = (next + {length}) * {HOLD:.9e}",
            "  stop when time > $&pause",
            "  resume",
            "  delete all",
            f"  let next = next + {length}",
        ]
    lines += ["end", f"wrdata {waves} {' '.join(vectors)}"]
    return "\n".join(lines)


def fixed_control(levels, waves, vectors):
    """Hold 0 starts the ring at the first level, and hold h + 1 holds
    levels[h] (V)."""
    lines = [f"save {' '.join(vectors)}"]
    for hold, level in enumerate(levels, start=1):
        lines += [
            f"alter vctrl dc = {level:.6f}",
            f"let pause = {(hold + 1) * HOLD:.9e}",
            "stop when time > $&pause",
            f"tran {LARGEST_STEP:.6e} {(len(levels) + 1) * HOLD:.9e} 0 {LARGEST_STEP:.6e}" if hold == 1 else "resume",
            "delete all",
        ]
    lines.append(f"wrdata {waves} {' '.join(vectors)}")
    return "\n".join(lines)


def printed(log, name):
    """A value that the control script echoed once as `name = value`."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
        raise BenchError(f"ngspice echoed {name} {len(found)} times, not once as a number")
    return float(found[0])


def staircase_result(log):
    """Holds of the staircase that ran, and whether its last one oscillated."""
    steps, found = printed(log, "staircase_steps"), printed(log, "staircase_found")
    if steps != int(steps) or not 1 <= steps <= len(STAIRCASE) or found not in (0, 1):
        raise BenchError(f"the staircase ran {steps} steps and found {found}")
    if found == 0 and steps != len(STAIRCASE):
        raise BenchError(f"the staircase stopped after {int(steps)} steps without an oscillation")
    return int(steps), bool(found)


def deck(template, header, netlist, vco, divider, kick, start, enables, load, run, options=""):
    values = {
        "HEADER": str(header),
        "NETLIST": str(netlist),
        "OPTIONS": options,
        "START": f"{start:.6f}",
        "ENABLE": enables[0],
        "DIVIDER_ENABLE": enables[1],
        "VCO": vco,
        "DIVIDER": divider,
        "LOAD": f"{load:.6e}",
        "KICK": kick,
        "RUN": run,
    }
    return fill(template, values)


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
    def __init__(self, template, header, netlist, lines, folder, vdd, target, modulus, load):
        self.template = template
        self.header = header
        self.netlist = netlist
        self.lines = lines
        self.folder = folder
        self.vdd = vdd
        self.target = target
        self.modulus = modulus
        self.load = load

    def run(self, name, start, enables, control, vectors):
        waves = self.folder / f"{name}.txt"
        waves.unlink(missing_ok=True)
        text = deck(self.template, self.header, self.netlist, *self.lines, start, enables, self.load, control)
        log = ngspice(self.folder, name, text)
        if not waves.is_file():
            raise BenchError(f"{name}: ngspice wrote no waveforms; see {self.folder / (name + '.log')}")
        times, columns = spice_text.wrdata_columns(waves.read_text(), vectors)
        return log, waves, times, columns

    def staircase(self):
        """f_low, f_high, f_top, divider_ok and the (mV, Hz) points."""
        name = "staircase"
        vectors = saved(["out_p", "clk_p", "div"])
        control = staircase_control(self.vdd, f"{name}.txt", vectors)
        log, waves, times, columns = self.run(name, volts(STAIRCASE[0]), ("dc {vdd}", enable_rising()), control, vectors)
        steps, found = staircase_result(log)

        frequencies = [oscillation(times, columns["v(out_p)"], window(hold), self.vdd) for hold in range(1, steps + 1)]
        first = first_oscillating(frequencies)
        if found and (first is None or first[0] != steps - 1):
            raise BenchError(f"{name}: the staircase stopped at step {steps}, where out_p holds no steady oscillation")
        if not found and first is not None:
            raise BenchError(f"{name}: step {first[0] + 1} oscillates, but the staircase went on")

        figures = {}
        points = []
        if first is not None:
            level = STAIRCASE[first[0]]
            figures["f_low_ghz"] = first[1] / 1e9
            figures["f_low_control_v"] = volts(level)
            points.append((level, first[1]))
        if not found:
            waves.unlink()
            return figures, points
        next_hold = steps + 1
        for level in POINTS:
            frequency = oscillation(times, columns["v(out_p)"], window(next_hold), self.vdd)
            points.append((level, frequency))
            next_hold += 1
        top = (window(next_hold)[0], (next_hold + DIVIDER_HOLDS) * HOLD)
        if times[-1] < top[1] * (1 - 1e-6):
            raise BenchError(f"{name}: the run stopped at {times[-1]:.6e} s, before {top[1]:.6e} s")
        f_top = oscillation(times, columns["v(out_p)"], top, self.vdd)
        clock = rising_edges(times, columns["v(clk_p)"], self.vdd / 2)
        figures["divider_ok"] = divider_ok(clock, rising_edges(times, columns["v(div)"], self.vdd / 2), self.modulus, top)
        if f_top is not None:
            figures["f_top_ghz"] = f_top / 1e9
        waves.unlink()
        return figures, points

    def gain(self, centre):
        """Kvco, currents and swing at centre (mV), and the frequencies of
        the holds either side."""
        name = "kvco"
        offsets = [-2 * KVCO_OFFSET, -KVCO_OFFSET, 0, KVCO_OFFSET, 2 * KVCO_OFFSET]
        levels = [volts(centre + offset) for offset in offsets]
        vectors = saved(["out_p", "out_n"], ["vcore", "vbuffer"])
        control = fixed_control(levels, f"{name}.txt", vectors)
        _, _, times, columns = self.run(name, levels[0], ("dc {vdd}", enable_rising()), control, vectors)

        frequencies = {
            offset: oscillation(times, columns["v(out_p)"], window(hold), self.vdd)
            for hold, offset in enumerate(offsets, start=1)
        }
        at = frequencies[0]
        if at is None or abs(at / self.target - 1) > 0.02:
            raise BenchError(f"{name}: {volts(centre):.4f} V gives {at}, not {self.target:.4e} Hz within 2%")
        centre_hold = offsets.index(0) + 1
        span = whole_periods(times, columns["v(out_p)"], window(centre_hold), self.vdd)
        figures = {
            "kvco_ghz_per_v": gain(frequencies[-KVCO_OFFSET], frequencies[KVCO_OFFSET], KVCO_OFFSET),
            "control_v": volts(centre),
            "f_control_ghz": at / 1e9,
            "core_ma": mean_current(times, columns["i(vcore)"], span) * 1e3,
            "buffer_ma": mean_current(times, columns["i(vbuffer)"], span) * 1e3,
            "swing_ok": swing_ok(times, columns["v(out_p)"], columns["v(out_n)"], window(centre_hold), self.vdd),
        }
        for offset, frequency in frequencies.items():
            if offset != 0 and frequency is not None:
                label = f"m{-offset}" if offset < 0 else f"p{offset}"
                figures[f"f_{label}mv_ghz"] = frequency / 1e9
        return figures

    def parked(self):
        """Current of the VCO's two supplies with enable low and vctrl at vss."""
        name = "parked"
        control = "save i(vcore) i(vbuffer)\nop\nprint i(vcore)\nprint i(vbuffer)"
        text = deck(self.template, self.header, self.netlist, *self.lines, 0.0, ("dc 0", "dc 0"), self.load, control)
        log = ngspice(self.folder, name, text)
        currents = [spice_text.printed_current(log, source) for source in ("vcore", "vbuffer")]
        return {"parked_ua": sum(abs(current) for current in currents) * 1e6}


def main(environment):
    header, netlist, folder = signoff_paths(environment)

    vdd = supply_voltage(environment)
    target, modulus, load = design_values(DESIGN.read_text())
    text = netlist.read_text()
    vco = instance_line(subckt_ports(text, CELL), NETS, CELL, INSTANCE)
    divider = instance_line(subckt_ports(text, DIVIDER_CELL), DIVIDER_NETS, DIVIDER_CELL, DIVIDER_INSTANCE)
    template = (ROOT / "benches" / "vco.sp").read_text()
    bench = Bench(template, header, netlist, (vco, divider, kick_lines(text)), folder, vdd, target, modulus, load)

    # Staircase and fixed points
    figures, points = bench.staircase()
    table = dict(points)
    for level in TABLE_LEVELS:
        if table.get(level) is not None:
            figures[f"f_{level}mv_ghz"] = table[level] / 1e9
    if table.get(HIGH_LEVEL) is not None:
        figures["f_high_ghz"] = table[HIGH_LEVEL] / 1e9
    report(figures)

    # Gain, swing and current at the target
    centre = crossing_level(points, target)
    if centre is not None:
        report(bench.gain(round(centre)))

    # Disabled
    report(bench.parked())


if __name__ == "__main__":
    try:
        main(os.environ)
    except (BenchError, OSError) as error:
        print(f"vco.py: {error}", file=sys.stderr)
        sys.exit(1)
