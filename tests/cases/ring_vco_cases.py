#!/usr/bin/env python3
# ==============================================================================
# ring_vco_cases.py    writes the ring VCO's refusal and count cases
# ==============================================================================
# Each case is a small design with the cap array and the [ring_vco] tables of
# designs/lo_pll.toml, changed in one place. Run it after those tables change.

import re
from pathlib import Path

root = Path(__file__).resolve().parents[2]
design = (root / "designs/lo_pll.toml").read_text()
vco = design[design.index("[ring_vco]"):]
vco = vco.rstrip() + "\n"
header = '''# ==============================================================================
# {name}    {title}
# ==============================================================================
# Written by tests/cases/ring_vco_cases.py from the [ring_vco] tables of
# designs/lo_pll.toml, with one change.

[design]
name       = "lo_pll"
technology = "../../tech/sg13g2_lv.toml"

[cap_array]
cell        = "cap_array"
device      = "cap_cmim"
unit_width  = "12 um"
unit_height = "12 um"
dummy_rings = 1
members     = [{{ name = "c1", units = 4 }}, {{ name = "c2", units = 4 }}]

'''


def changed(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


def line_of(table, role):
    found = re.search(rf"^{role}\s*=.*$", vco[vco.index(f"[ring_vco.{table}]"):], re.M)
    return found.group(0)


cases = {
    "ring_vco_stages_3.toml": ("ring VCO of three delay cells", lambda v: changed(v, "stages      = 4", "stages      = 3")),
    "ring_vco_stages_1.toml": ("ring VCO of a single delay cell", lambda v: changed(v, "stages      = 4", "stages      = 1")),
    "ring_vco_stages_9.toml": ("ring VCO of nine delay cells", lambda v: changed(v, "stages      = 4", "stages      = 9")),
    "ring_vco_unknown_device.toml": ("ring VCO with a cell device that it does not know",
        lambda v: changed(v, line_of("ring", "tail"), line_of("ring", "tail") + "\nkeeper = { w = \"1 um\", l = \"0.13 um\" }")),
    "ring_vco_missing_device.toml": ("ring VCO without the cells' tail", lambda v: changed(v, line_of("ring", "tail") + "\n", "")),
    "ring_vco_unknown_resistor.toml": ("ring VCO with a resistor that it does not know",
        lambda v: changed(v, line_of("resistors", "beta"), line_of("resistors", "beta") + "\nbleed = { w = \"0.5 um\", l = \"4 um\", bars = 2 }")),
    "ring_vco_missing_resistor.toml": ("ring VCO without the beta multiplier's resistor", lambda v: changed(v, line_of("resistors", "beta") + "\n", "")),
    "ring_vco_odd_bars.toml": ("ring VCO with an odd count of resistor bars",
        lambda v: changed(v, line_of("resistors", "beta"), re.sub(r"bars = \d+", "bars = 3", line_of("resistors", "beta")))),
    "ring_vco_load_garbled.toml": ("ring VCO with a garbled output load", lambda v: changed(v, 'output_load = "50 fF"', 'output_load = "50 fFF"')),
    "ring_vco_load_zero.toml": ("ring VCO with no output load", lambda v: changed(v, 'output_load = "50 fF"', 'output_load = "0 fF"')),
}
for name, (title, change) in cases.items():
    body = change(vco)
    text = header.format(name=name, title=title) + body[body.index("[ring_vco]"):]
    (root / "tests/cases" / name).write_text(text)
print(f"wrote {len(cases)} cases")
