"""Writes benches/mirror.sp from the mirror parameter sets, so each cell is measured at its design current."""

import sys

from benches.deck import assemble, write_beside
from rombic.primitives import current_mirror
from rombic.row import FLAVOURS

HEADER = """\
* Mirror bench: output current of every current-mirror cell against its drawn ratio
* Written by benches/mirror.py from the mirror parameter sets; do not edit.
*
* An ideal source drives each cell's design current into the diode-connected reference
* (out of it, for PMOS). A unity-gain copy of the reference's drain voltage holds the
* output drain at the same voltage through a 0 V ammeter, so the two sides differ only
* in their drawn finger counts. The figure is |Iout / (ratio * Iref) - 1| in percent.

VSUPPLY vdd 0 {vdd}
"""


def cell_lines(index, name, parameters):
    nmos = FLAVOURS[parameters.flavour].rail == "VSS"
    rail = "0" if nmos else "vdd"
    reference = f"{parameters.current:g}u"
    lines = [
        f"* {name}: 1:{parameters.ratio} at {parameters.current:g} uA in the reference",
        f"X{index} in{index} out{index} {rail} {rail} {name}",
        f"IREF{index} vdd in{index} {reference}" if nmos else f"IREF{index} in{index} 0 {reference}",
        f"EOUT{index} hold{index} 0 in{index} 0 1",
        # the ammeter reads positive for the current the output drain carries, in either type
        f"VOUT{index} hold{index} out{index} 0" if nmos else f"VOUT{index} out{index} hold{index} 0",
    ]
    return lines


def measure(index, name, parameters):
    wanted = parameters.ratio * parameters.current * 1e-6
    return [
        f"let ratio_error_pct = 100 * abs(i(vout{index}) / {wanted:g} - 1)",
        "print ratio_error_pct",
    ]


def deck(cells):
    return assemble(HEADER, cells, cell_lines, "op", measure)


def all_cells():
    return dict(current_mirror.PARAMETER_SETS)


def main():
    return write_beside(__file__, deck(all_cells()))


if __name__ == "__main__":
    sys.exit(main())
