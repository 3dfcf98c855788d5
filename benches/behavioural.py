#!/usr/bin/env python3
# ==============================================================================
# behavioural.py    behavioural loop's step response against the sized loop
# ==============================================================================
# Run by signoff as a command bench on cap_array. $SIZED and $PLLGEN, where
# set, replace designs/lo_pll.sized.toml and target/debug/pllgen. The argument
# "open" holds vctrl and checks the edges against their exact times in place
# of the fit, and "errors EDGES" lists the error at each edge of an edges file.

import bisect
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from spice_text import FAILURE, NUMBER, BenchError, fill, signoff_paths, subckt_ports

CELL = "cap_array"
CORNER = "tt"

SWING = 1.2                # V, ref and div
EDGE = 100e-12             # s, 10-90 % edge of ref and div
V0 = 0.6                   # V, vctrl of the VCO's centre frequency
OFFSET = 0.02              # cycles, lag of div at the start
STEP = 0.01                # relative step of the reference frequency
SETTLE = 5                 # R1 C1 from release to the step
CYCLES_AFTER = 150         # reference cycles after the step
LEAD_EDGES = 20            # locked reference edges written before the step
MAX_STEP = 3e-12           # s, simulator's largest time step
LOCK_SPREAD_PS = 3.0       # largest spread of the locked error before the step
EDGE_TOLERANCE_PS = 0.05   # largest error of an edge against its exact time
OPEN_CYCLES = 100          # reference cycles of the open-loop run
OPEN_SHIFT = 0.1           # V, vctrl above v0 in the open-loop run
RAMP = 1e-12               # s, ramp of the held vctrl from v0 at the start

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

LOOP_KEYS = ["reference_mhz", "modulus", "preset_cycles"]
CORNER_KEYS = [
    "kvco_ghz_per_v", "icp_ua", "r1_kohm", "c1_pf", "parasitic_pf", "ratio",
    "sampled_bandwidth_mhz", "sampled_phase_margin_deg",
]


def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"sized file: {where} has no number {key}")
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"sized file: {where}.{key} is {value}, not a positive number")
    return float(value)


def sized_loop(text, corner=CORNER):
    """The loop's figures from the sized file: [loop] and the named corner's."""
    try:
        sized = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"sized file: {error}") from error
    loop = sized.get("loop")
    if not isinstance(loop, dict):
        raise BenchError("sized file has no [loop]")
    found = [row for row in sized.get("corner", []) if isinstance(row, dict) and row.get("name") == corner]
    if len(found) != 1:
        raise BenchError(f"sized file has {len(found)} corners named {corner}, not one")
    figures = {key: number(loop, key, "[loop]") for key in LOOP_KEYS}
    figures.update({key: number(found[0], key, f"corner {corner}") for key in CORNER_KEYS})
    for key in ["modulus", "preset_cycles"]:
        if figures[key] != int(figures[key]):
            raise BenchError(f"sized file: [loop].{key} is no whole number")
        figures[key] = int(figures[key])
    return figures


def filter_line(ports, cell=CELL):
    """The cap array with c2 on vctrl, c1 behind R1 and its plates on ground."""
    net = {"c1": "c1", "c2": "vctrl", "vss": "0"}
    if sorted(ports) != sorted(net):
        raise BenchError(f"{cell} has the ports {' '.join(ports)}, not c1, c2 and vss")
    return f"Xfilter {' '.join(net[port] for port in ports)} {cell}"


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def sharpness(fref):
    """Gain on sin(2 pi phase) in the tanh that gives a 10-90 % edge of EDGE."""
    return math.atanh(0.8) / (math.pi * fref * EDGE)


def closed_timing(loop):
    """Release, step and stop times. The step falls half a period from any
    reference edge, and the edges sit at (k + 0.25) / fref before it."""
    fref = loop["reference_mhz"] * 1e6
    release = loop["preset_cycles"] / fref
    settle = SETTLE * loop["r1_kohm"] * 1e3 * loop["c1_pf"] * 1e-12
    step_cycle = loop["preset_cycles"] + math.ceil(settle * fref)
    step_time = (step_cycle + 0.75) / fref
    return release, step_time, step_time + CYCLES_AFTER / fref


def reference_edge(k, fref, step_time, step=STEP):
    """Exact time of the reference's rising edge k (from 0)."""
    phase = k + 0.25
    if phase <= fref * step_time:
        return phase / fref
    return step_time + (phase - fref * step_time) / (fref * (1 + step))


def divider_edge(k, fref, fdiv):
    """Exact time of the divider's rising edge k (from 0) with vctrl held. The
    hold ramps from v0 over RAMP, which costs half the ramp's phase."""
    return (k + 0.25 + OFFSET + (fdiv - fref) * RAMP / 2) / fdiv


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_values(loop, header, netlist, filter_text, icp, hold, release, step, step_time, stop):
    fref = loop["reference_mhz"] * 1e6
    return {
        "HEADER": str(header),
        "NETLIST": str(netlist),
        "FILTER": filter_text,
        "FREF": f"{fref:.10e}",
        "MODULUS": str(loop["modulus"]),
        "ICP": f"{icp:.10e}",
        "KVCO": f"{loop['kvco_ghz_per_v'] * 1e9:.10e}",
        "V0": f"{V0}",
        "R1": f"{loop['r1_kohm'] * 1e3:.10e}",
        "PARASITIC": f"{loop['parasitic_pf'] * 1e-12:.10e}",
        "SWING": f"{SWING}",
        "SHARPNESS": f"{sharpness(fref):.10e}",
        "OFFSET": f"{OFFSET}",
        "STEP": f"{step}",
        "STEP_TIME": f"{step_time:.15e}",
        "RELEASE": f"{release:.15e}",
        "HOLD": f"{hold:.10e}",
        "RAMP": f"{RAMP:.3e}",
        "STOP": f"{stop:.15e}",
        "MAX_STEP": f"{MAX_STEP:.3e}",
        "WAVES": "waves.txt",
    }


# ------------------------------------------------------------------------------
# Waveforms and edges
# ------------------------------------------------------------------------------

def waveforms(text):
    """Time, v(ref) and v(div) from wrdata's columns, under its names line.
    Event-driven iterations repeat a time point, so time may stand still."""
    lines = text.splitlines()
    if not lines or lines[0].split() != ["time", "v(ref)", "v(div)"]:
        raise BenchError("the waveform file does not start with time, v(ref) and v(div)")
    times, ref, div = [], [], []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            time, ref_value, div_value = map(float, fields)
        except ValueError:
            raise BenchError(f"waveform file line {line_number} is garbled: {line.strip()!r}") from None
        if not all(map(math.isfinite, (time, ref_value, div_value))):
            raise BenchError(f"waveform file line {line_number} is not finite")
        if times and time < times[-1]:
            raise BenchError(f"waveform file line {line_number} goes back in time")
        times.append(time)
        ref.append(ref_value)
        div.append(div_value)
    if len(times) < 2:
        raise BenchError("the waveform file holds fewer than two points")
    return times, ref, div


def rising_edges(times, values, threshold):
    """Times at which the waveform rises through the threshold, interpolated
    linearly between the simulated points."""
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def worst_error(found, expected):
    """Largest |found - expected| over paired edges, in ps."""
    if not found:
        raise BenchError("no edges to compare")
    if len(found) != len(expected):
        raise BenchError(f"{len(found)} edges found where {len(expected)} were expected")
    return max(abs(a - b) for a, b in zip(found, expected)) * 1e12


def worst_period_error(edges, period):
    """Largest |edge-to-edge time - period|, in ps."""
    if len(edges) < 2:
        raise BenchError("fewer than two edges, so no period")
    return max(abs(later - earlier - period) for earlier, later in zip(edges, edges[1:])) * 1e12


def paired(ref, div, period, end):
    """Each reference edge with its div edge, the nearest one, for the
    reference edges whose partner can lie inside the run."""
    if not ref:
        raise BenchError("no reference edges")
    if not div:
        raise BenchError("no div edges")
    pairs = []
    for time in ref:
        if time > end - period / 2:
            break
        index = bisect.bisect_left(div, time)
        nearest = min(div[max(index - 1, 0):index + 1], key=lambda edge: (abs(edge - time), edge))
        if abs(nearest - time) >= period / 2:
            raise BenchError(f"the reference edge at {time:.6e} s has no div edge within half a period")
        if pairs and nearest == pairs[-1][1]:
            raise BenchError(f"the div edge at {nearest:.6e} s pairs with two reference edges")
        pairs.append((time, nearest))
    return pairs


def locked_window(pairs, step_time, lead=LEAD_EDGES):
    """The pairs from lead reference edges before the step to the end."""
    first_after = next((index for index, (time, _) in enumerate(pairs) if time > step_time), None)
    if first_after is None:
        raise BenchError("no reference edge after the step")
    if first_after < lead:
        raise BenchError(f"only {first_after} reference edges before the step, not {lead}")
    return pairs[first_after - lead:], lead


def lock_spread(errors):
    """Mean and spread (greatest less least) of the locked error, in ps."""
    if not errors:
        raise BenchError("no locked errors")
    return sum(errors) / len(errors), max(errors) - min(errors)


def peak_error(errors):
    """Largest |error| after the step, in ps."""
    if not errors:
        raise BenchError("no errors after the step")
    return max(map(abs, errors))


def edges_text(pairs, title):
    events = [(time, "ref") for time, _ in pairs] + [(time, "div") for _, time in pairs]
    lines = [f"# {title}"] + [f"{kind} {time:.15e}" for time, kind in sorted(events)]
    return "\n".join(lines) + "\n"


def read_edges(text, name):
    """Reference and div edge times of an edges file."""
    edges = {"ref": [], "div": []}
    for line_number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in edges or not re.fullmatch(NUMBER, fields[1]):
            raise BenchError(f"{name}:{line_number}: not 'ref SECONDS' or 'div SECONDS': {line.strip()!r}")
        kind, time = fields[0], float(fields[1])
        if not math.isfinite(time):
            raise BenchError(f"{name}:{line_number}: the time is not finite")
        if edges[kind] and time <= edges[kind][-1]:
            raise BenchError(f"{name}:{line_number}: {kind} edges out of order")
        edges[kind].append(time)
    for kind, label in [("ref", "reference"), ("div", "div")]:
        if not edges[kind]:
            raise BenchError(f"{name} holds no {label} edges")
    return edges["ref"], edges["div"]


def error_rows(ref, div):
    """Index, reference edge and e = t_div - t_ref (ps) for each pair by order."""
    return [(k, early, (late - early) * 1e12) for k, (early, late) in enumerate(zip(ref, div))]


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def pllgen_path(environment, root=ROOT):
    path = Path(environment["PLLGEN"]) if environment.get("PLLGEN") else root / "target" / "debug" / "pllgen"
    if not path.is_file() or not os.access(path, os.X_OK):
        raise BenchError(f"no pllgen at {path}; build it with cargo build")
    return path


def printed_values(text, names, source):
    """Each named value printed once as 'name = number' in the text."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{source} printed {name} {len(found)} times, not once")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise BenchError(f"{source} printed {name} = {found[0]}, not a finite number")
        values[name] = float(found[0])
    return values


def fit(pllgen, edges, ratio):
    result = subprocess.run(
        [str(pllgen), "fit", str(edges), "--ratio", f"{ratio:.6g}"],
        capture_output=True, text=True, check=False,
    )
    if result.returncode != 0:
        reason = result.stderr.strip() or f"exit status {result.returncode}"
        raise BenchError(f"pllgen fit failed: {reason}")
    return printed_values(result.stdout, ["bandwidth_mhz", "phase_margin_deg"], "pllgen fit")


def agreement(fitted, loop):
    predicted_bandwidth = loop["sampled_bandwidth_mhz"]
    predicted_margin = loop["sampled_phase_margin_deg"]
    return {
        "bandwidth_error_pct": abs(fitted["bandwidth_mhz"] - predicted_bandwidth) / predicted_bandwidth * 100,
        "phase_margin_error_deg": abs(fitted["phase_margin_deg"] - predicted_margin),
        "fit_bandwidth_mhz": fitted["bandwidth_mhz"],
        "fit_phase_margin_deg": fitted["phase_margin_deg"],
        "predicted_bandwidth_mhz": predicted_bandwidth,
        "predicted_phase_margin_deg": predicted_margin,
    }


# ------------------------------------------------------------------------------
# Checks and figures
# ------------------------------------------------------------------------------

def check_edges(name, error):
    if error > EDGE_TOLERANCE_PS:
        raise BenchError(f"{name} is {error:.4f} ps, above {EDGE_TOLERANCE_PS} ps")


def check_lock(spread):
    """The flops sample ref and div at the simulator's time points, so the
    locked error wanders by about one time step even when settled."""
    if spread > LOCK_SPREAD_PS:
        raise BenchError(
            f"the locked error spreads over {spread:.3f} ps before the step, "
            f"above {LOCK_SPREAD_PS} ps, so the loop had not settled"
        )


def check_run(name, returncode, output, stop, times):
    if returncode != 0 or FAILURE.search(output):
        raise BenchError(f"ngspice failed on {name}")
    if times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the run of {name} stopped at {times[-1]:.6e} s, before {stop:.6e} s")


def closed_figures(times, ref_wave, div_wave, fref, step_time):
    """The locked pairs from the window, and the figures of the closed loop."""
    ref = rising_edges(times, ref_wave, SWING / 2)
    div = rising_edges(times, div_wave, SWING / 2)
    reference_error = worst_error(ref, [reference_edge(k, fref, step_time) for k in range(len(ref))])
    check_edges("reference_edge_error_ps", reference_error)

    pairs, lead = locked_window(paired(ref, div, 1 / fref, times[-1]), step_time)
    errors = [(late - early) * 1e12 for early, late in pairs]
    mean, spread = lock_spread(errors[:lead])
    check_lock(spread)
    figures = {
        "edges": len(pairs),
        "reference_edge_error_ps": reference_error,
        "locked_error_ps": mean,
        "locked_spread_ps": spread,
        "peak_error_ps": peak_error(errors[lead:]),
    }
    return pairs, figures


def open_figures(times, ref_wave, div_wave, fref, fdiv, step_time):
    ref = rising_edges(times, ref_wave, SWING / 2)
    div = rising_edges(times, div_wave, SWING / 2)
    figures = {
        "div_edges": len(div),
        "reference_edge_error_ps": worst_error(ref, [reference_edge(k, fref, step_time) for k in range(len(ref))]),
        "div_edge_error_ps": worst_error(div, [divider_edge(k, fref, fdiv) for k in range(len(div))]),
        "div_period_error_ps": worst_period_error(div, 1 / fdiv),
        "div_period_ps": 1e12 / fdiv,
    }
    for name in ["reference_edge_error_ps", "div_edge_error_ps", "div_period_error_ps"]:
        check_edges(name, figures[name])
    return figures


def report(values):
    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, name, text, stop):
    path = folder / f"{name}.sp"
    path.write_text(text)
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, check=False,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    log = folder / f"{name}.log"
    output = result.stdout + result.stderr
    log.write_text(output)
    try:
        if not waves.is_file():
            raise BenchError(f"ngspice wrote no waveforms for {name}")
        times, ref, div = waveforms(waves.read_text())
        check_run(name, result.returncode, output, stop, times)
    except BenchError as error:
        raise BenchError(f"{error}; see {log}") from error
    waves.unlink()
    return times, ref, div


def closed_loop(loop, template, paths, filter_text, folder, environment):
    fref = loop["reference_mhz"] * 1e6
    release, step_time, stop = closed_timing(loop)
    values = deck_values(loop, *paths, filter_text, loop["icp_ua"] * 1e-6, V0, release, STEP, step_time, stop)
    times, ref_wave, div_wave = simulate(folder, "closed", fill(template, values), stop)
    pairs, figures = closed_figures(times, ref_wave, div_wave, fref, step_time)

    edges = folder / "edges.txt"
    corner = environment.get("SIGNOFF_CORNER", "unnamed")
    edges.write_text(edges_text(pairs, f"behavioural loop, corner {corner}, step at {step_time:.9e} s"))
    report(figures)
    report(agreement(fit(pllgen_path(environment), edges, loop["ratio"]), loop))


def open_loop(loop, template, paths, filter_text, folder):
    fref = loop["reference_mhz"] * 1e6
    stop = OPEN_CYCLES / fref
    fdiv = fref + loop["kvco_ghz_per_v"] * 1e9 * OPEN_SHIFT / loop["modulus"]

    # The step and the release fall after the end, so vctrl stays held.
    values = deck_values(loop, *paths, filter_text, 0.0, V0 + OPEN_SHIFT, 2 * stop, 0.0, 2 * stop, stop)
    times, ref_wave, div_wave = simulate(folder, "open", fill(template, values), stop)
    report(open_figures(times, ref_wave, div_wave, fref, fdiv, 2 * stop))


def sized_path(environment, root=ROOT):
    path = Path(environment["SIZED"]) if environment.get("SIZED") else root / "designs" / "lo_pll.sized.toml"
    if not path.is_file():
        raise BenchError(f"no sized file at {path}; pllgen size writes it")
    return path


def main(arguments, environment):
    if len(arguments) == 2 and arguments[0] == "errors":
        ref, div = read_edges(Path(arguments[1]).read_text(), arguments[1])
        print("# k  t_ref (s)  t_div - t_ref (ps)")
        for k, time, error in error_rows(ref, div):
            print(f"{k} {time:.12e} {error:.4f}")
        return
    if arguments not in ([], ["open"]):
        raise BenchError("usage: behavioural.py [open | errors EDGES]")
    header, netlist, folder = signoff_paths(environment)

    loop = sized_loop(sized_path(environment).read_text())
    filter_text = filter_line(subckt_ports(netlist.read_text(), CELL))
    template = (ROOT / "benches" / "behavioural.sp").read_text()
    if arguments:
        open_loop(loop, template, (header, netlist), filter_text, folder)
    else:
        closed_loop(loop, template, (header, netlist), filter_text, folder, environment)


if __name__ == "__main__":
    try:
        main(sys.argv[1:], os.environ)
    except (BenchError, OSError) as error:
        print(f"behavioural.py: {error}", file=sys.stderr)
        sys.exit(1)
