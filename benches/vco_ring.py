#!/usr/bin/env python3
# ==============================================================================
# vco_ring.py    ring VCO's core frequency across the tuning range
# ==============================================================================

import os
import sys
from pathlib import Path

import spice_text
from spice_text import BenchError, instance_line, ngspice, signoff_paths, subckt_ports
from vco import (
    CELL, DESIGN, DIVIDER_CELL, DIVIDER_INSTANCE, DIVIDER_NETS, INSTANCE, KICK_NETS, NETS, design_values, enable_rising,
    deck, kick_lines, period_values, regular_rises, report,
)

# Each level is a transient of its own from the operating point, so that the
# bias starts settled; the ring starts from the kick and is judged over the
# window after it has grown.
LEVELS = (300, 600, 900)      # mV
LENGTH = 7e-9                 # s, each run
WINDOW = (4e-9, 7e-9)         # s
LARGEST_STEP = 3e-12          # s
KICK_DELAY = 0.1e-9           # s, the vco bench's kick, once in each run
MIN_SWING = 0.05              # V, peak to peak of ring1_p - ring1_n in every period
DECAY = 0.05                  # largest fall of that swing from the first period to the last

# A 10 Gohm shunt on every node lets ngspice find the operating point at ss,
# 1.14 V and -40 C, where it fails without one. It adds 0.1 nA a node.
OPTIONS = ".option rshunt=1e10"

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Oscillation
# ------------------------------------------------------------------------------

def swings(times, difference, rises):
    """Peak-to-peak of the difference in each period between the rises."""
    return [max(inside) - min(inside) if inside else 0.0 for inside in period_values(times, difference, rises)]


def oscillation(times, difference, span):
    """Frequency (Hz) of a lasting oscillation of the ring's differential
    output in the span, or None. It must rise regularly through zero, by the
    vco bench's rule (vco.regular_rises), swing at least MIN_SWING in every
    period, and end with a swing no more than DECAY below that of its first
    period, so that a kick that dies away is no oscillation."""
    found = regular_rises(times, difference, 0.0, span)
    if found is None:
        return None
    rises, mean = found
    amplitudes = swings(times, difference, rises)
    if min(amplitudes) < MIN_SWING or amplitudes[-1] < (1 - DECAY) * amplitudes[0]:
        return None
    return 1 / mean


def crossing(points, target):
    """The control voltage (V) at which the frequency rises through the
    target, interpolated between two adjacent levels that both oscillate, or
    None. points are (mV, Hz or None), in any order."""
    ordered = sorted(points)
    for (low, below), (high, above) in zip(ordered, ordered[1:]):
        if below is not None and above is not None and below <= target <= above:
            share = (target - below) / (above - below) if above > below else 0.0
            return (low + share * (high - low)) / 1000
    return None


def reaches(points, target):
    """1 where the frequency rises through the target between two adjacent
    levels that both oscillate (crossing), 0 otherwise."""
    return 0 if crossing(points, target) is None else 1


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def vectors():
    instance = INSTANCE.lower()
    return [f"v({instance}.{net})" for net in KICK_NETS]


def waves_name(level):
    return f"ring_{level}mv.txt"


def control():
    """One transient at each of LEVELS, each written to its own file."""
    saved = vectors()
    lines = [f"save {' '.join(saved)}"]
    for level in LEVELS:
        lines += [
            f"alter vctrl dc = {level / 1000:.6f}",
            f"tran {LARGEST_STEP:.6e} {LENGTH:.9e} 0 {LARGEST_STEP:.6e}",
            f"wrdata {waves_name(level)} {' '.join(saved)}",
        ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(runs, target):
    """The frequency at every level that oscillates, whether the range
    reaches the target, and the control voltage there. runs maps each level
    (mV) to its times and the two sides of the first cell."""
    points = []
    for level in LEVELS:
        if level not in runs:
            raise BenchError(f"no run at {level} mV")
        times, positive, negative = runs[level]
        if times[-1] < WINDOW[1] * (1 - 1e-6):
            raise BenchError(f"the run at {level} mV stopped at {times[-1]:.6e} s, before {WINDOW[1]:.6e} s")
        difference = [p - n for p, n in zip(positive, negative)]
        points.append((level, oscillation(times, difference, WINDOW)))
    found = {f"f_{level}mv_ghz": frequency / 1e9 for level, frequency in points if frequency is not None}
    found["reaches_target"] = reaches(points, target)
    at = crossing(points, target)
    if at is not None:
        found["target_control_v"] = at
    return found


def main(environment):
    header, netlist, folder = signoff_paths(environment)
    target, _, load = design_values(DESIGN.read_text())
    text = netlist.read_text()
    vco = instance_line(subckt_ports(text, CELL), NETS, CELL, INSTANCE)
    divider = instance_line(subckt_ports(text, DIVIDER_CELL), DIVIDER_NETS, DIVIDER_CELL, DIVIDER_INSTANCE)
    template = (ROOT / "benches" / "vco.sp").read_text()

    for level in LEVELS:
        (folder / waves_name(level)).unlink(missing_ok=True)
    kick = kick_lines(text, KICK_DELAY, 2 * LENGTH)
    enables = ("dc {vdd}", enable_rising())
    ring_deck = deck(template, header, netlist, vco, divider, kick, LEVELS[0] / 1000, enables, load, control(), OPTIONS)
    ngspice(folder, "ring", ring_deck)
    saved = vectors()
    runs = {}
    for level in LEVELS:
        waves = folder / waves_name(level)
        if not waves.is_file():
            raise BenchError(f"ngspice wrote no waveforms at {level} mV; see {folder / 'ring.log'}")
        times, columns = spice_text.wrdata_columns(waves.read_text(), saved)
        runs[level] = (times, columns[saved[0]], columns[saved[1]])
        waves.unlink()
    report(figures(runs, target))


if __name__ == "__main__":
    try:
        main(os.environ)
    except (BenchError, OSError) as error:
        print(f"vco_ring.py: {error}", file=sys.stderr)
        sys.exit(1)
