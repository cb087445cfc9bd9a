"""Cascode stack: a lower and an upper device in two rows, joined at the middle node."""

from dataclasses import dataclass

from rombic import rules as R
from rombic.primitives.base import Device, Primitive, check_count, label_ports, nanometres
from rombic.primitives.template import render
from rombic.row import DUMMY, FLAVOURS, LayoutError, draw_row
from rombic.tcl import Cell, Rect


@dataclass(frozen=True)
class CascodeParameters:
    """The lower device sits on the rail, the upper one on top of it. current is the design current
    in uA, at which the cascode bench measures the cell. m repeats both devices' units.
    """

    lower: Device
    upper: Device
    current: float
    m: int = 1
    dummies: int = 1


PARAMETER_SETS = {
    "cascode_stack_1": CascodeParameters(Device("nfet_01v8", w=2.0, l=2.0, fingers=4),
                                         Device("nfet_01v8", w=2.0, l=0.5, fingers=4), current=40),
    "cascode_stack_2": CascodeParameters(Device("pfet_01v8", w=4.0, l=2.0, fingers=4),
                                         Device("pfet_01v8", w=4.0, l=0.5, fingers=4), current=10),
    "cascode_stack_3": CascodeParameters(Device("nfet_01v8", w=1.0, l=1.0, fingers=2),
                                         Device("nfet_01v8_lvt", w=1.0, l=0.5, fingers=2), current=10),
    "cascode_stack_4": CascodeParameters(Device("nfet_01v8", w=3.0, l=2.0, fingers=2),
                                         Device("nfet_01v8", w=3.0, l=1.0, fingers=1), current=20, m=2),
}


def ports(rail):
    return ["D", "GU", "MID", "GL", "S", rail]


def check(parameters):
    check_count("m", parameters.m)
    check_count("dummies", parameters.dummies, least=0)
    for place, device in (("lower", parameters.lower), ("upper", parameters.upper)):
        check_count(f"{place} fingers", device.fingers)
        if device.flavour not in FLAVOURS:
            raise LayoutError(f"{place} flavour {device.flavour!r} is not one of {sorted(FLAVOURS)}")
    rails = {FLAVOURS[device.flavour].rail for device in (parameters.lower, parameters.upper)}
    if len(rails) > 1:
        raise LayoutError(f"lower {parameters.lower.flavour} and upper {parameters.upper.flavour} "
                          f"are of opposite types and cannot share a stack")


def draw_device(cell, device, parameters, drain, gate, source):
    pattern = DUMMY * parameters.dummies + "A" * (device.fingers * parameters.m) + DUMMY * parameters.dummies
    return draw_row(cell, pattern, device.flavour, nanometres("W", device.w), nanometres("L", device.l),
                    drains={"A": drain}, gates={"A": gate}, source=source, labels=False)


def place_upper(cell, device, parameters):
    """Draw the upper row apart and set it one metal1 space above the lower row's highest shape."""
    upper_cell = Cell(cell.name)
    upper = draw_device(upper_cell, device, parameters, drain="D", gate="GU", source="MID")
    dy = cell.bbox().y2 + R.M1_SPACE - upper_cell.bbox().y1
    cell.place(upper_cell, 0, dy, labels=False)
    return upper.shift(0, dy)


def join_middle(cell, lower, upper):
    """Run both MID tracks out to the right and join them on metal2, clear of every other track."""
    bottom, top = lower.tracks["MID"], upper.tracks["MID"]
    x2 = max(bottom.x2, top.x2)
    cell.paint("metal2", Rect(bottom.x1, bottom.y1, x2, bottom.y2))
    cell.paint("metal2", Rect(top.x1, top.y1, x2, top.y2))
    cell.paint("metal2", Rect(x2 - bottom.height, bottom.y1, x2, top.y2))


def tie_rails(cell, lower, upper):
    """A metal1 bar left of both rows joins the two tap rails."""
    rails = (lower.rail, upper.rail)
    others = [rect for rect in cell.layers("metal1") if rect not in rails]
    x2 = min(rect.x1 for rect in others + list(rails)) - R.M1_SPACE
    bar = Rect(x2 - lower.rail.height, lower.rail.y1, x2, upper.rail.y2)
    cell.paint("metal1", bar)
    for rail in rails:
        cell.paint("metal1", Rect(bar.x1, rail.y1, rail.x2, rail.y2))


def merge_wells(cell, lower, upper):
    if lower.well is not None:
        cell.paint("nwell", lower.well.union(upper.well))


def build(name, parameters):
    """Cell, netlist text and rows of one stack; nothing is written here."""
    check(parameters)
    cell = Cell(name)

    # place the lower row on the rail, then the upper row above it
    lower = draw_device(cell, parameters.lower, parameters, drain="MID", gate="GL", source="S")
    upper = place_upper(cell, parameters.upper, parameters)

    # join the middle node, tie the rails, merge the wells
    join_middle(cell, lower, upper)
    tie_rails(cell, lower, upper)
    merge_wells(cell, lower, upper)

    # add the pins
    rail = FLAVOURS[parameters.lower.flavour].rail
    names = ports(rail)
    pins = {"D": upper.pins["D"], "GU": upper.pins["GU"], "MID": lower.pins["MID"],
            "GL": lower.pins["GL"], "S": lower.pins["S"], rail: lower.pins[rail]}
    label_ports(cell, pins, names)

    netlist = render("cascode_stack.spice.j2", name=name, lower=lower, upper=upper, ports=names)
    return Primitive(cell, netlist, [lower, upper], names, pins)
