"""Writes benches/pair.sp from the pair parameter sets, so each cell is measured at its design current."""

import sys

from benches.deck import assemble, write_beside
from rombic.primitives import common_centroid_pair, interdigitated_pair
from rombic.row import FLAVOURS

HEADER = """\
* Pair bench: transconductance mismatch of the two halves of every pair cell
* Written by benches/pair.py from the pair parameter sets; do not edit.
*
* Each cell's source is held at AC ground by a large capacitor while an ideal sink
* (or source, for PMOS) sets the tail to twice the design current. Both gates take the
* same DC level and the same 1 V AC drive, and both drains sit on one DC source, so
* each drain's AC current is that half's gm.

VSUPPLY vdd 0 {vdd}
VBIASN gate_n 0 1.0
VBIASP gate_p 0 0.3
EDRAINN drain_n 0 vdd 0 0.5
VDRAINP drain_p 0 0.5
"""


def cell_lines(index, name, parameters):
    rail = FLAVOURS[parameters.flavour].rail
    nmos = rail == "VSS"
    gate = "gate_n" if nmos else "gate_p"
    drain = "drain_n" if nmos else "drain_p"
    body = "0" if nmos else "vdd"
    tail = f"{2 * parameters.current:g}u"
    lines = [
        f"* {name}: {parameters.current:g} uA in each half",
        f"X{index} da{index} db{index} ga{index} gb{index} s{index} {body} {name}",
        f"VDA{index} {drain} da{index} 0",
        f"VDB{index} {drain} db{index} 0",
        f"VGA{index} ga{index} {gate} 0 ac 1",
        f"VGB{index} gb{index} {gate} 0 ac 1",
        f"ITAIL{index} s{index} 0 {tail}" if nmos else f"ITAIL{index} vdd s{index} {tail}",
        f"CHOLD{index} s{index} 0 1",
    ]
    return lines


def measure(index, name, parameters):
    return [
        f"let gm_a = mag(i(vda{index}))",
        f"let gm_b = mag(i(vdb{index}))",
        "let gm_mismatch_pct = real(100 * abs(gm_a - gm_b) / (0.5 * (gm_a + gm_b)))",
        "print gm_mismatch_pct",
    ]


def deck(cells):
    return assemble(HEADER, cells, cell_lines, "ac lin 1 1k 1k", measure)


def all_cells():
    cells = {}
    cells.update(interdigitated_pair.PARAMETER_SETS)
    cells.update(common_centroid_pair.PARAMETER_SETS)
    return cells


def main():
    return write_beside(__file__, deck(all_cells()))


if __name__ == "__main__":
    sys.exit(main())
