"""Writes benches/switch.sp from the transmission-gate parameter sets."""

import sys

from benches.deck import assemble, write_beside
from rombic.primitives import transmission_gate

# Figure name, short node suffix and level of the switch node in volts, as an ngspice expression
LEVELS = [
    ("ron_0v2_ohm", "low", "0.2"),
    ("ron_half_ohm", "half", "vdd/2"),
    ("ron_1v05_ohm", "vcmi", "1.05"),
    ("ron_top_ohm", "top", "vdd-0.2"),
]
STEP = 1e-3

HEADER = f"""\
* Switch bench: on-resistance of every transmission-gate cell at four levels of the switch node
* Written by benches/switch.py from the transmission-gate parameter sets; do not edit.
*
* Each cell is turned on, CK at VDD and CKB at 0, and one copy of it stands at each level:
* 0.2 V, VDD/2, 1.05 V (the OTA's input common mode) and VDD - 0.2 V. Ideal sources hold
* A {STEP / 2 * 1000:g} mV under the level and B {STEP / 2 * 1000:g} mV over it. The figure is {STEP * 1000:g} mV over the mean
* of the current out of A and the current into B, so the junction leakage at the two ends,
* nearly equal at nearly equal voltages, drops out.

VSUPPLY vdd 0 {{vdd}}
"""


def node(terminal, index, suffix):
    return f"{terminal}{index}_{suffix}"


def cell_lines(index, name, parameters):
    lines = [f"* {name}: on, one copy per level"]
    for _, suffix, level in LEVELS:
        a, b = node("a", index, suffix), node("b", index, suffix)
        lines += [
            f"X{index}_{suffix} {a} {b} vdd 0 vdd 0 {name}",
            f"V{a} {a} 0 {{{level}-{STEP / 2:g}}}",
            f"V{b} {b} 0 {{{level}+{STEP / 2:g}}}",
        ]
    return lines


def measure(index, name, parameters):
    lines = []
    for figure, suffix, _ in LEVELS:
        a, b = node("a", index, suffix), node("b", index, suffix)
        lines += [f"let {figure} = {STEP:g} / (0.5 * (i(v{a}) - i(v{b})))", f"print {figure}"]
    return lines


def deck(cells):
    return assemble(HEADER, cells, cell_lines, "op", measure)


def all_cells():
    return dict(transmission_gate.PARAMETER_SETS)


def main():
    return write_beside(__file__, deck(all_cells()))


if __name__ == "__main__":
    sys.exit(main())
