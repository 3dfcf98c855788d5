#!/usr/bin/env python3
# ==============================================================================
# vco_study.py    ring VCO candidates at the five corners
# ==============================================================================
# SPICE_USERINIT_DIR must name a folder whose .spiceinit loads the kit's OSDI
# models, or ngspice finds no sg13_lv devices. The buffers' current comes from
# the vdd_buffer port, so no device named Xbuffer_ may touch vdd.

import argparse
import bisect
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spice_text
from behavioural import rising_edges
from spice_text import BenchError, fill

ROOT = Path(__file__).resolve().parent.parent
CANDIDATES = ROOT / "benches" / "vco_study"
TEMPLATE = ROOT / "benches" / "vco_study.sp"
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

CORNERS = {
    "tt": ("mos_tt", 1.20, 27, "res_typ", "cap_typ"),
    "ss_hot": ("mos_ss", 1.14, 85, "res_wcs", "cap_wcs"),
    "ff_cold": ("mos_ff", 1.26, -40, "res_bcs", "cap_bcs"),
    "sf": ("mos_sf", 1.20, 27, "res_typ", "cap_typ"),
    "fs": ("mos_fs", 1.20, 27, "res_typ", "cap_typ"),
}
PORTS = ["vctrl", "enable", "clk_p", "clk_n", "out_p", "out_n", "vdd", "vdd_buffer", "vss"]
SUPPLIES = {"vdd", "vss", "vdd_buffer", "0"}
BUFFER_PREFIX = "xbuffer_"
RING_NET = re.compile(r"ring(\d+)_[pn]")
RING_CELL = re.compile(r"x(?:pair_a|pair_b|load_a|load_b|tail)(\d+)")

RING_STANDIN = "3f"        # extraction stand-in on each ring net
OTHER_STANDIN = "2f"       # and on every other signal net

TABLE_LEVELS = (0.30, 0.45, 0.60, 0.75, 0.90)
LOW_LEVELS = (0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90)
THREE_CELL_LEVELS = (0.30, 0.60, 0.90)
TARGET = 3.5e9             # Hz
KVCO_OFFSET = 0.010        # V

STOP = 6e-9                # s
WINDOW = (3e-9, 6e-9)      # s, after the bias and the ring have settled
LARGEST_STEP = 2e-12       # s
KICK = "pulse(0 20u 0.1n 5p 5p 20p 1)"
MIN_PERIODS = 4
REGULARITY = 0.02          # largest deviation of a period from the mean
SWING = 0.1                # fraction of VDD within which each output reaches each rail
RING_SWING = 0.1           # V, least peak-to-peak of the first cell's output in a period

COLUMNS = ["time", "v(out_p)", "v(out_n)", "v(xvco.ring1_p)", "v(xvco.ring1_n)", "i(vcore)", "i(vbuffer)"]


# ------------------------------------------------------------------------------
# Candidate netlists
# ------------------------------------------------------------------------------

def subckt_body(text, cell):
    """The lines between a subcircuit's .subckt and .ends, and its ports."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            for end in range(index + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return fields[2:], lines[index + 1:end]
            raise BenchError(f"{cell} has no .ends")
    raise BenchError(f"no subcircuit {cell}")


def device_nets(line):
    """Instance name and nets of a device line; the model name ends the nets."""
    fields = line.split()
    if not fields or not fields[0][0] in "xX":
        return None, []
    for index, field in enumerate(fields[1:], start=1):
        if field.startswith("sg13_") or field == "rppd" or "=" in field:
            return fields[0].lower(), fields[1:index]
    raise BenchError(f"no model on the line {line!r}")


def without_last_cell(lines):
    """The ring with its last cell removed, the crossed connection kept: the
    third cell's outputs take the first cell's inputs in crossed order."""
    cells = [int(match.group(1)) for line in lines
             if (match := RING_CELL.fullmatch(device_nets(line)[0] or ""))]
    if not cells:
        raise BenchError("the candidate names no ring cells")
    last = max(cells)
    kept = [line for line in lines
            if not ((match := RING_CELL.fullmatch(device_nets(line)[0] or "")) and int(match.group(1)) == last)]
    renamed = []
    for line in kept:
        line = re.sub(rf"\bring{last}_p\b", "ring1_n_swap", line)
        line = re.sub(rf"\bring{last}_n\b", "ring1_p", line)
        renamed.append(line.replace("ring1_n_swap", "ring1_n"))
    return renamed


def bench_copy(text, candidate, three_cells=False):
    """The candidate as the bench runs it: the extraction stand-in on every
    signal net, and optionally one cell less."""
    cell = f"ring_vco_{candidate}"
    ports, lines = subckt_body(text, cell)
    if ports != PORTS:
        raise BenchError(f"{cell} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    if three_cells:
        lines = without_last_cell(lines)

    body = []
    nets = []
    for line in lines:
        name, connections = device_nets(line)
        if name is None:
            body.append(line)
            continue
        if name.startswith(BUFFER_PREFIX) and "vdd" in connections:
            raise BenchError(f"{cell}: the buffer device {name} takes vdd, not vdd_buffer")
        body.append(line)
        nets += [net for net in dict.fromkeys(connections) if net not in nets]
    if not any(name.startswith(BUFFER_PREFIX) for name, _ in map(device_nets, lines) if name):
        raise BenchError(f"{cell} has no device named {BUFFER_PREFIX}...")

    standin = ["* extraction stand-in"]
    for net in nets:
        if net in SUPPLIES:
            continue
        value = RING_STANDIN if RING_NET.fullmatch(net) else OTHER_STANDIN
        standin.append(f"Cstandin_{net} {net} vss {value}")
    header = f".subckt {cell}_bench {' '.join(PORTS)}"
    return "\n".join([header, *body, *standin, f".ends {cell}_bench", ""])


def vco_line(candidate):
    nets = ["vctrl", "enable", "clk_p", "clk_n", "out_p", "out_n", "vdd_core", "vdd_buffer", "0"]
    return f"Xvco {' '.join(nets)} ring_vco_{candidate}_bench"


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def columns(text):
    lines = text.splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise BenchError(f"the waveform file does not start with {' '.join(COLUMNS)}")
    table = [[] for _ in COLUMNS]
    for line in lines[1:]:
        values = [float(field) for field in line.split()]
        if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
            raise BenchError(f"garbled waveform line {line.strip()!r}")
        for column, value in zip(table, values):
            column.append(value)
    return table


def oscillation(times, positive, negative, vdd, ring_p, ring_n):
    """Frequency (Hz) from the rises of the first ring cell's differential
    output through zero in the window, and whether out_p and out_n reach
    within SWING of each rail in every period; None where the window holds no
    steady oscillation. The ring is counted because the buffers do not yet
    swing at every point."""
    difference = [p - n for p, n in zip(ring_p, ring_n)]
    rises = [edge for edge in rising_edges(times, difference, 0.0) if WINDOW[0] <= edge <= WINDOW[1]]
    if len(rises) < MIN_PERIODS + 1:
        return None, False
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    mean = (rises[-1] - rises[0]) / len(periods)
    if max(abs(period - mean) for period in periods) > REGULARITY * mean:
        return None, False

    # a decaying ring also crosses zero at regular times
    for earlier, later in zip(rises, rises[1:]):
        low, high = bisect.bisect_left(times, earlier), bisect.bisect_right(times, later)
        inside = difference[low:high]
        if not inside or max(inside) - min(inside) < RING_SWING:
            return None, False
    swing = True
    for earlier, later in zip(rises, rises[1:]):
        low, high = bisect.bisect_left(times, earlier), bisect.bisect_right(times, later)
        for values in (positive, negative):
            inside = values[low:high]
            if not inside or min(inside) > SWING * vdd or max(inside) < (1 - SWING) * vdd:
                swing = False

    # opposite phase: out_n falls within a quarter period of each rise of out_p
    positive_rises = [edge for edge in rising_edges(times, positive, vdd / 2) if WINDOW[0] <= edge <= WINDOW[1]]
    negative_falls = rising_edges(times, [-value for value in negative], -vdd / 2)
    for rise in positive_rises:
        index = bisect.bisect_left(negative_falls, rise - mean / 4)
        if index == len(negative_falls) or negative_falls[index] > rise + mean / 4:
            swing = False
    if not positive_rises:
        swing = False
    return 1 / mean, swing


def mean_current(times, current, start, end):
    """Mean current drawn from a supply source from start to end, in A."""
    total = 0.0
    for index in range(1, len(times)):
        early, late = max(times[index - 1], start), min(times[index], end)
        if late <= early:
            continue
        slope = (current[index] - current[index - 1]) / (times[index] - times[index - 1])
        at_early = current[index - 1] + slope * (early - times[index - 1])
        at_late = current[index - 1] + slope * (late - times[index - 1])
        total += (at_early + at_late) / 2 * (late - early)
    return -total / (end - start)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Corner:
    def __init__(self, template, netlist, candidate, corner, folder, slots):
        self.template = template
        self.netlist = netlist
        self.candidate = candidate
        self.corner = corner
        self.folder = folder
        self.slots = slots
        self.vdd = CORNERS[corner][1]
        folder.mkdir(parents=True, exist_ok=True)

    def deck(self, control, enable, run):
        mos, vdd, temperature, res, cap = CORNERS[self.corner]
        kick = "\n".join([
            f"Ikick_p 0 xvco.ring1_p {KICK}",
            f"Ikick_n xvco.ring1_n 0 {KICK}",
        ])
        return fill(self.template, {
            "MODELS": MODELS, "MOS": mos, "RES": res, "CAP": cap, "TEMP": str(temperature),
            "VDD": f"{vdd:.3f}", "NETLIST": str(self.netlist), "CONTROL": f"{control:.6f}",
            "ENABLE": f"{enable:.3f}", "VCO": vco_line(self.candidate), "KICK": kick, "RUN": run,
        })

    def ngspice(self, name, text):
        with self.slots:
            return spice_text.ngspice(self.folder, name, text)

    def transient(self, control):
        """Frequency (Hz) or None, swing, and core and buffer currents (A)."""
        name = f"control_{control * 1000:.1f}mv"
        waves = f"{name}.txt"
        run = "\n".join([
            f"save {' '.join(COLUMNS[1:])}",
            f"tran {LARGEST_STEP:.3e} {STOP:.3e} 0 {LARGEST_STEP:.3e}",
            f"wrdata {waves} {' '.join(COLUMNS[1:])}",
        ])
        self.ngspice(name, self.deck(control, self.vdd, run))
        times, positive, negative, ring_p, ring_n, core, buffer = columns((self.folder / waves).read_text())
        (self.folder / waves).unlink()
        if times[-1] < STOP * (1 - 1e-6):
            raise BenchError(f"{self.folder / name}: the run stopped at {times[-1]:.4e} s")
        frequency, swing = oscillation(times, positive, negative, self.vdd, ring_p, ring_n)
        currents = (None, None)
        if frequency:
            difference = [p - n for p, n in zip(ring_p, ring_n)]
            rises = [edge for edge in rising_edges(times, difference, 0.0) if WINDOW[0] <= edge <= WINDOW[1]]
            currents = (mean_current(times, core, rises[0], rises[-1]),
                        mean_current(times, buffer, rises[0], rises[-1]))
        return frequency, swing, currents

    def parked(self):
        """Largest supply current (A) with enable low, vctrl at vss or at VDD."""
        drawn = []
        for control in (0.0, self.vdd):
            run = "op\nprint i(vcore)\nprint i(vbuffer)"
            log = self.ngspice(f"parked_{control * 1000:.0f}mv", self.deck(control, 0.0, run))
            drawn.append(sum(abs(spice_text.printed_current(log, source)) for source in ("vcore", "vbuffer")))
        return max(drawn)


def in_parallel(function, arguments):
    with ThreadPoolExecutor(max(1, len(arguments))) as pool:
        return list(pool.map(function, arguments))


def crossing(points, target):
    """Control voltage at which the frequency rises through the target,
    interpolated between neighbouring oscillating points."""
    ordered = sorted((level, frequency) for level, frequency in points if frequency)
    for (low, f_low), (high, f_high) in zip(ordered, ordered[1:]):
        if f_low <= target < f_high:
            return low + (target - f_low) / (f_high - f_low) * (high - low)
    return None


def study(corner):
    """Figures of one candidate at one corner."""
    started = time.monotonic()
    levels = list(TABLE_LEVELS) + [corner.vdd]
    results = in_parallel(corner.transient, levels)
    parked = corner.parked()
    figures = {"parked_ua": parked * 1e6}
    for level, (frequency, swing, _) in zip(levels, results):
        figures[f"f_{level:.2f}"] = frequency
        figures[f"swing_{level:.2f}"] = swing

    # lowest oscillation from 0.3 V up
    figures["f_low"] = results[0][0]
    if not results[0][0]:
        for level, (frequency, _, _) in zip(LOW_LEVELS, in_parallel(corner.transient, LOW_LEVELS)):
            if frequency:
                figures["f_low"] = frequency
                figures["f_low_control"] = level
                break

    # 3.5 GHz point
    points = [(level, result[0]) for level, result in zip(levels, results)]
    estimate = crossing(points, TARGET)
    if estimate is not None:
        frequency, _, _ = corner.transient(estimate)
        if frequency:
            slope = (max(f for _, f in points if f) - min(f for _, f in points if f)) / 0.6
            near = [(level, f) for level, f in points if f]
            local = crossing(near + [(estimate, frequency)], TARGET)
            centre = local if local is not None else estimate + (TARGET - frequency) / slope
            below, at, above = in_parallel(corner.transient, [centre - KVCO_OFFSET, centre, centre + KVCO_OFFSET])
            if below[0] and above[0] and at[0]:
                figures["control_3g5"] = centre
                figures["f_3g5"] = at[0]
                figures["swing_3g5"] = at[1]
                figures["kvco"] = (above[0] - below[0]) / (2 * KVCO_OFFSET)
                figures["core_ma"] = at[2][0] * 1e3
                figures["buffer_ma"] = at[2][1] * 1e3
    figures["seconds"] = time.monotonic() - started
    return figures


def three_cell(corner):
    return {level: corner.transient(level)[0] for level in THREE_CELL_LEVELS}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def ghz(value):
    return f"{value / 1e9:5.2f}" if value else "  -  "


def row(corner, figures):
    cells = [f"{corner:8s}"]
    cells += [ghz(figures[f"f_{level:.2f}"]) for level in TABLE_LEVELS]
    cells.append(ghz(figures[f"f_{CORNERS[corner][1]:.2f}"]))
    cells.append(ghz(figures["f_low"]) + (f"@{figures['f_low_control']:.2f}" if "f_low_control" in figures else "     "))
    if "kvco" in figures:
        cells += [f"{figures['control_3g5']:6.3f}", f"{figures['kvco'] / 1e9:5.2f}",
                  f"{figures['core_ma']:5.2f}", f"{figures['buffer_ma']:5.2f}",
                  "yes" if figures["swing_3g5"] else "no "]
    else:
        cells += ["  -   ", "  -  ", "  -  ", "  -  ", " - "]
    cells += [f"{figures['parked_ua']:6.3f}", f"{figures['seconds']:5.0f}"]
    return " ".join(cells)


HEADING = ("corner    f0.30 f0.45 f0.60 f0.75 f0.90 f_vdd f_low      v3.5   kvco  core  buffer swing"
           " parked seconds\n"
           "          GHz   GHz   GHz   GHz   GHz   GHz   GHz        V      GHz/V mA    mA            uA")


def main(arguments):
    parser = argparse.ArgumentParser(description="ring VCO candidates at the five corners")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--work", type=Path, default=Path("/tmp/vco_study"))
    parser.add_argument("--candidates", nargs="*", help="names under benches/vco_study; all by default")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--chosen", default="", help="candidate whose three-cell ring is run")
    options = parser.parse_args(arguments)
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise BenchError("SPICE_USERINIT_DIR is not set, so ngspice loads no OSDI models")

    names = options.candidates or sorted(path.stem for path in CANDIDATES.glob("*.sp"))
    template = TEMPLATE.read_text()
    slots = threading.Semaphore(options.jobs)
    runs = []
    for name in names:
        text = (CANDIDATES / f"{name}.sp").read_text()
        variants = [("", False)] + ([("three_cells", True)] if name == options.chosen else [])
        for variant, three in variants:
            folder = options.work / (name + (f"_{variant}" if variant else ""))
            folder.mkdir(parents=True, exist_ok=True)
            netlist = folder / "candidate.sp"
            netlist.write_text(bench_copy(text, name, three))
            for corner in options.corners:
                runs.append((name, variant, corner, Corner(template, netlist, name, corner, folder / corner, slots)))

    def one(entry):
        name, variant, corner_name, corner = entry
        return three_cell(corner) if variant else study(corner)

    results = in_parallel(one, runs)

    # Tables
    for name in names:
        print(f"\nring_vco_{name}\n{HEADING}")
        for (candidate, variant, corner, _), figures in zip(runs, results):
            if candidate == name and not variant:
                print(row(corner, figures))
        for (candidate, variant, corner, _), figures in zip(runs, results):
            if candidate == name and variant:
                cells = " ".join(f"f({level:.2f})={ghz(figures[level])}" for level in THREE_CELL_LEVELS)
                print(f"three cells {corner:8s} {cells}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError) as error:
        print(f"vco_study.py: {error}", file=sys.stderr)
        sys.exit(1)
