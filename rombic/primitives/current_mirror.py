"""Ratioed current mirror: a diode-connected reference and a 1:N output sharing one row."""

from dataclasses import dataclass

from rombic.primitives.base import Primitive, check_count, label_ports, nanometres
from rombic.primitives.template import render
from rombic.row import DUMMY, FLAVOURS, LayoutError, draw_row, tie_gate_to_track
from rombic.tcl import Cell

# the output's fingers sit evenly on both sides of the reference, so both devices share one centroid
MATCHING = "common_centroid"


@dataclass(frozen=True)
class MirrorParameters:
    """W and L in um per finger, the reference's fingers in one unit, and the output's fingers per
    reference finger as ratio. current is the reference current in uA, at which the mirror bench
    measures the cell.
    """

    flavour: str
    w: float
    l: float
    fingers: int
    ratio: int
    current: float
    m: int = 1
    dummies: int = 1


PARAMETER_SETS = {
    "current_mirror_1": MirrorParameters("nfet_01v8", w=2.0, l=2.0, fingers=2, ratio=4, current=10),
    "current_mirror_2": MirrorParameters("pfet_01v8", w=4.0, l=1.0, fingers=2, ratio=2, current=20),
    "current_mirror_3": MirrorParameters("nfet_01v8", w=1.0, l=0.5, fingers=2, ratio=1, current=5),
    "current_mirror_4": MirrorParameters("pfet_01v8", w=2.0, l=2.0, fingers=2, ratio=2, current=10, m=2),
}

REFERENCE, OUTPUT = "A", "B"


def ports(rail):
    return ["IN", "OUT", "S", rail]


def unit_pattern(fingers, ratio):
    """Output fingers split evenly on both sides of the reference, so the two centroids coincide."""
    check_count("fingers", fingers)
    check_count("ratio", ratio)
    if fingers * ratio % 2:
        raise LayoutError(f"fingers = {fingers} with ratio = {ratio}: the output's {fingers * ratio} fingers "
                          f"cannot split evenly on both sides of the reference")
    side = OUTPUT * (fingers * ratio // 2)
    return side + REFERENCE * fingers + side


def check(parameters):
    check_count("m", parameters.m)
    check_count("dummies", parameters.dummies, least=0)
    if parameters.flavour not in FLAVOURS:
        raise LayoutError(f"flavour {parameters.flavour!r} is not one of {sorted(FLAVOURS)}")


def build(name, parameters):
    """Cell, netlist text and row of one mirror; nothing is written here."""
    check(parameters)
    width = nanometres("W", parameters.w)
    length = nanometres("L", parameters.l)
    pattern = unit_pattern(parameters.fingers, parameters.ratio) * parameters.m
    pattern = DUMMY * parameters.dummies + pattern + DUMMY * parameters.dummies
    rail = FLAVOURS[parameters.flavour].rail
    cell = Cell(name)

    # place the devices: one gate bus for both, the reference's drain on the IN track
    row = draw_row(cell, pattern, parameters.flavour, width, length,
                   drains={REFERENCE: "IN", OUTPUT: "OUT"}, gates={REFERENCE: "IN", OUTPUT: "IN"},
                   source="S", labels=False)

    # diode-connect the reference
    tie_gate_to_track(cell, row, "IN")

    # add the pins
    names = ports(rail)
    label_ports(cell, row.pins, names)

    netlist = render("current_mirror.spice.j2", name=name, row=row, ports=names, ratio=parameters.ratio)
    return Primitive(cell, netlist, [row], names, row.pins)
