"""Differential pair on one row: two devices sharing a source, dummies at both ends."""

from dataclasses import dataclass

from rombic.primitives.base import Primitive, check_count, nanometres
from rombic.primitives.template import render
from rombic.row import DUMMY, LayoutError, draw_row
from rombic.tcl import Cell


@dataclass(frozen=True)
class PairParameters:
    """W and L in um per finger, fingers per device in one unit, m units along the row.

    current is the design current of each half in uA, at which the pair bench measures it. unit is
    the repeated finger pattern of a common-centroid pair.
    """

    flavour: str
    w: float
    l: float
    fingers: int
    current: float
    m: int = 1
    dummies: int = 1
    unit: str = "ABBA"


def check_counts(parameters):
    if not isinstance(parameters.fingers, int) or parameters.fingers < 2 or parameters.fingers % 2:
        raise LayoutError(f"fingers = {parameters.fingers}: a pair sharing its source needs an even "
                          f"number of fingers per device, at least 2")
    check_count("m", parameters.m)
    check_count("dummies", parameters.dummies, least=0)


def ports(flavour_rail):
    return ["DA", "DB", "GA", "GB", "S", flavour_rail]


def build(name, parameters, unit_pattern, mirrored=False):
    """Cell, netlist text and row of one pair; nothing is written here."""
    check_counts(parameters)
    width = nanometres("W", parameters.w)
    length = nanometres("L", parameters.l)
    core = unit_pattern(parameters.fingers) * parameters.m
    pattern = DUMMY * parameters.dummies + core + DUMMY * parameters.dummies
    cell = Cell(name)
    row = draw_row(cell, pattern, parameters.flavour, width, length,
                   drains={"A": "DA", "B": "DB"}, gates={"A": "GA", "B": "GB"}, source="S",
                   mirrored=mirrored)
    rail = [finger.body for finger in row.fingers][0]
    netlist = render("pair.spice.j2", name=name, row=row, ports=ports(rail),
                     w=f"{width / 1000:g}", l=f"{length / 1000:g}")
    return Primitive(cell, netlist, [row], ports(rail), row.pins)
