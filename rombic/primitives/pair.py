"""Differential pair on one row: two devices sharing a source, dummies at both ends."""

from dataclasses import dataclass

from rombic.primitives.base import Primitive, nanometres
from rombic.primitives.template import render
from rombic.row import DUMMY, LayoutError, draw_row
from rombic.tcl import Cell


@dataclass(frozen=True)
class PairParameters:
    """W and L in um per finger, fingers per device in one unit, m units along the row.

    current is the design current of each half in uA, at which the pair bench measures it.
    """

    flavour: str
    w: float
    l: float
    fingers: int
    current: float
    m: int = 1
    dummies: int = 1


def check_counts(parameters):
    if not isinstance(parameters.fingers, int) or parameters.fingers < 2 or parameters.fingers % 2:
        raise LayoutError(f"fingers = {parameters.fingers}: a pair sharing its source needs an even "
                          f"number of fingers per device, at least 2")
    if not isinstance(parameters.m, int) or parameters.m < 1:
        raise LayoutError(f"m = {parameters.m}: the unit must be drawn at least once")
    if not isinstance(parameters.dummies, int) or parameters.dummies < 0:
        raise LayoutError(f"dummies = {parameters.dummies} is not a count")


def ports(flavour_rail):
    return ["DA", "DB", "GA", "GB", "S", flavour_rail]


def build(name, parameters, unit_pattern):
    """Cell, netlist text and row of one pair; nothing is written here."""
    check_counts(parameters)
    width = nanometres("W", parameters.w)
    length = nanometres("L", parameters.l)
    core = unit_pattern(parameters.fingers) * parameters.m
    pattern = DUMMY * parameters.dummies + core + DUMMY * parameters.dummies
    cell = Cell(name)
    row = draw_row(cell, pattern, parameters.flavour, width, length,
                   drains={"A": "DA", "B": "DB"}, gates={"A": "GA", "B": "GB"}, source="S")
    rail = [finger.body for finger in row.fingers][0]
    netlist = render("pair.spice.j2", name=name, row=row, ports=ports(rail),
                     w=f"{width / 1000:g}", l=f"{length / 1000:g}")
    return Primitive(cell, netlist, [row], ports(rail), row.pins)
