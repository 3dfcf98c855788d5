# ==============================================================================
# spice_text.py    netlist, number and run helpers shared by the benches
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(
    r"^\s*(?:error|fatal)\b|timestep too small|simulation\(s\) aborted|"
    r"unable to open|no such command|undefined parameter",
    re.IGNORECASE | re.MULTILINE,
)


FREQUENCY_UNITS = {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9}
CAPACITANCE_UNITS = {"aF": 1e-18, "fF": 1e-15, "pF": 1e-12}


class BenchError(Exception):
    pass


def subckt_ports(netlist_text, cell):
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise BenchError(f"the netlist holds no subcircuit {cell}")


def has_net(netlist_text, net):
    """Whether the net appears by its whole name in the netlist."""
    return re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", netlist_text) is not None


def quantity(text, units, name):
    """A positive value with one of the units, in base units."""
    pattern = rf"\s*({NUMBER})\s*({'|'.join(units)})\s*"
    match = re.fullmatch(pattern, text) if isinstance(text, str) else None
    if not match or float(match.group(1)) <= 0:
        raise BenchError(f"design file has a garbled {name}: {text!r}")
    return float(match.group(1)) * units[match.group(2)]


def fill(template, values):
    """The template with each @KEY@ marker replaced; every marker must be filled."""
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text:
        raise BenchError("the deck template has a marker that nothing fills")
    return text


def signoff_paths(environment):
    """The header, the extracted netlist and the run folder that signoff gives."""
    try:
        header = Path(environment["SIGNOFF_HEADER"])
        netlist = Path(environment["SIGNOFF_NETLIST"])
        folder = Path(environment["SIGNOFF_DIR"])
    except KeyError as error:
        raise BenchError(f"{error} is not set; signoff runs this bench") from error
    if not header.is_file():
        raise BenchError(f"no header at {header}")
    return header, netlist, folder


def supply_voltage(environment):
    text = environment.get("SIGNOFF_VDD", "")
    if not re.fullmatch(NUMBER, text.strip()) or not 0 < float(text) < 10:
        raise BenchError(f"SIGNOFF_VDD is {text!r}, not a supply voltage")
    return float(text)


def instance_line(ports, nets, cell, instance):
    """The cell's instance, its ports mapped by name onto the bench's nets."""
    missing = [port for port in nets if port not in ports]
    unknown = [port for port in ports if port not in nets]
    if missing or unknown or len(ports) != len(nets):
        raise BenchError(
            f"{cell} has the ports {' '.join(ports)}; missing {' '.join(missing) or 'none'}, "
            f"unknown or repeated {' '.join(unknown) or 'none'}"
        )
    return f"{instance} {' '.join(nets[port] for port in ports)} {cell}"


def printed_current(log, source):
    """The one current of a source that an operating point printed."""
    found = re.findall(rf"^\s*i\({source}\)\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"ngspice printed i({source}) {len(found)} times, not once")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise BenchError(f"ngspice printed i({source}) = {found[0]}, not a finite number")
    return float(found[0])


def wrdata_columns(text, vectors):
    """Time and each vector's values, by name, from wrdata's columns."""
    names = ["time"] + list(vectors)
    lines = text.splitlines()
    if not lines or lines[0].split() != names:
        raise BenchError(f"the waveform file does not start with {' '.join(names)}")
    columns = [[] for _ in names]
    for line_number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names):
            raise BenchError(f"waveform file line {line_number} is garbled: {line.strip()!r}")
        if not all(map(math.isfinite, values)):
            raise BenchError(f"waveform file line {line_number} is not finite")
        if columns[0] and values[0] < columns[0][-1]:
            raise BenchError(f"waveform file line {line_number} goes back in time")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise BenchError("the waveform file holds fewer than two points")
    return columns[0], dict(zip(vectors, columns[1:]))


def ngspice(folder, name, text):
    """Output of one run, which must end without an error."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, check=False,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    log = folder / f"{name}.log"
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or FAILURE.search(output):
        raise BenchError(f"ngspice failed on {name}; see {log}")
    return output
