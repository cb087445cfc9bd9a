"""Writes benches/capacitor.sp from the MIM array parameter sets, one instance per group of each array."""

import sys

from benches.deck import assemble, write_beside
from rombic.primitives import mim_array

FREQUENCY = 1e6

HEADER = """\
* Capacitor bench: capacitance ratio between the groups of every MIM array cell
* Written by benches/capacitor.py from the MIM array parameter sets; do not edit.
*
* Each group of an array is measured in an instance of its own. An AC source of 1 V drives
* the group's top plate, its bottom plate returns to ground through a 0 V ammeter, and every
* other port is grounded. The ammeter then reads only the capacitance between the group's two
* plates, routing included, and nothing of the plates' capacitance to other nets. Each group's
* capacitance is divided by its unit count, and the figure is the largest of these over the
* least, less one, in percent.
"""


def instance(index, name, parameters, group):
    nets = {mim_array.top_net(group): f"t{index}{group}", mim_array.bottom_net(group): f"b{index}{group}"}
    ports = [nets.get(port, "0") for port in mim_array.ports(parameters.columns)]
    return [
        f"X{index}{group} {' '.join(ports)} {name}",
        f"VT{index}{group} t{index}{group} 0 dc 0 ac 1",
        f"VB{index}{group} b{index}{group} 0 0",
    ]


def cell_lines(index, name, parameters):
    counts = mim_array.unit_counts(parameters)
    drawn = ":".join(str(count) for count in counts.values())
    lines = [f"* {name}: groups {' '.join(counts)} of {drawn} units"]
    for group in counts:
        lines += instance(index, name, parameters, group)
    return lines


def measure(index, name, parameters):
    counts = mim_array.unit_counts(parameters)
    lines = []
    for group, count in counts.items():
        lines.append(f"let unit{group} = mag(i(vb{index}{group})) / (2 * pi * {FREQUENCY:g}) / {count}")
    values = " ".join(f"unit{group}" for group in counts)
    lines += [
        f"compose units values {values}",
        "let ratio_error_pct = 100 * (vecmax(units) / vecmin(units) - 1)",
        "print ratio_error_pct",
    ]
    return lines


def deck(cells):
    return assemble(HEADER, cells, cell_lines, f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", measure)


def all_cells():
    return dict(mim_array.PARAMETER_SETS)


def main():
    return write_beside(__file__, deck(all_cells()))


if __name__ == "__main__":
    sys.exit(main())
