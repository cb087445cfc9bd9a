"""Poly resistor: straight legs of xhigh poly joined in series at alternate ends, inside a p-tap ring."""

from dataclasses import dataclass

from rombic import rules as R
from rombic.primitives.base import Primitive, check_count, label_ports, nanometres
from rombic.primitives.template import render
from rombic.ring import draw_ring
from rombic.row import LayoutError
from rombic.tcl import Cell, Rect

MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
BODY_NET = "VSS"
PORTS = ["A", "B", BODY_NET]

# legs stand side by side at the closest spacing that both decks allow between precision resistors
PITCH = R.XPOLY_WIDTH + R.XPOLY_SPACE


@dataclass(frozen=True)
class ResistorParameters:
    """length is the resistor's l in um as the schematic gives it, split equally over legs straight legs."""

    length: float
    legs: int


PARAMETER_SETS = {
    # one of the two resistors of the OTA's CMFB sensor
    "poly_resistor_1": ResistorParameters(length=4500, legs=30),
    "poly_resistor_2": ResistorParameters(length=400, legs=8),
    "poly_resistor_3": ResistorParameters(length=60, legs=5),
}


@dataclass(frozen=True)
class Leg:
    """One straight leg: the nets at its lower and upper heads, its body and both heads."""

    index: int
    lower: str
    upper: str
    body: Rect
    heads: tuple


def leg_length(parameters):
    """Each leg's l in nanometres, after checking that the length splits into legs on the grid."""
    check_count("legs", parameters.legs)
    length = parameters.length
    if isinstance(length, bool) or not isinstance(length, (int, float)) or length <= 0:
        raise LayoutError(f"length = {length!r}: give the resistor's length as a positive number of um")
    total = nanometres("length", length)
    legs = parameters.legs
    if total % (legs * R.GRID):
        raise LayoutError(f"length = {length} um over {legs} legs gives {total / legs / 1000:g} um a leg, "
                          f"which is off the {R.GRID / 1000} um grid")
    each = total // legs
    shortest = R.XPOLY_BODY_MIN + R.XPOLY_LENGTH_GAIN
    if each < shortest:
        raise LayoutError(f"length = {length} um over {legs} legs gives {each / 1000:g} um a leg, under the "
                          f"{shortest / 1000:g} um that leaves a body of {R.XPOLY_BODY_MIN / 1000:g} um "
                          f"(P+ poly.1a)")
    return each


def chain_nets(legs):
    """Net of each joint along the chain, from A through the joints between legs to B."""
    return ["A"] + [f"N{index}" for index in range(1, legs)] + ["B"]


def lay_out_legs(legs, length):
    """Every leg with its nets. The chain runs up the first leg, so leg i enters at its lower head when i is even."""
    body_height = length - R.XPOLY_LENGTH_GAIN
    nets = chain_nets(legs)
    found = []
    for index in range(legs):
        x1 = index * PITCH
        body = Rect(x1, 0, x1 + R.XPOLY_WIDTH, body_height)
        heads = (Rect(body.x1, -R.XPOLY_HEAD, body.x2, 0),
                 Rect(body.x1, body_height, body.x2, body_height + R.XPOLY_HEAD))
        start, end = nets[index], nets[index + 1]
        lower, upper = (start, end) if index % 2 == 0 else (end, start)
        found.append(Leg(index, lower, upper, body, heads))
    return found


def draw_legs(cell, legs):
    for leg in legs:
        cell.paint("uhrpoly", leg.body)
        for head in leg.heads:
            cell.paint("xpc", head)


def draw_joints(cell, legs):
    """A locali bridge across the gap between the heads that each pair of neighbouring legs shares."""
    for left, right in zip(legs, legs[1:]):
        end = 1 if left.index % 2 == 0 else 0
        first, second = left.heads[end], right.heads[end]
        cell.paint("locali", Rect(first.x2, first.y1, second.x1, first.y2))


def draw_pad(cell, head):
    """A column of mcon down the head and metal1 over it; returns the metal1."""
    xc = (head.x1 + head.x2) // 2
    contact = Rect(xc - R.MCON // 2, head.y1 + R.M1_MCON_ENCLOSURE_END,
                   xc + R.MCON // 2, head.y2 - R.M1_MCON_ENCLOSURE_END)
    cell.paint("mcon", contact)
    return cell.paint("metal1", contact.grow(R.M1_MCON_ENCLOSURE, R.M1_MCON_ENCLOSURE_END))


def end_heads(legs):
    """The free heads of the chain: the first leg's lower head, and the last leg's head that no bridge takes."""
    last = legs[-1]
    return legs[0].heads[0], last.heads[1 if last.index % 2 == 0 else 0]


def build(name, parameters):
    """Cell and netlist text of one resistor; nothing is written here."""
    length = leg_length(parameters)
    cell = Cell(name)

    # draw the legs and join them in series
    legs = lay_out_legs(parameters.legs, length)
    draw_legs(cell, legs)
    draw_joints(cell, legs)
    first, last = end_heads(legs)
    pins = {"A": ("metal1", draw_pad(cell, first)), "B": ("metal1", draw_pad(cell, last))}

    # tap the body with a ring kept clear of the poly
    ring = draw_ring(cell, cell.bbox().grow(R.XPOLY_DIFF_SPACE), "ptap")
    pins[BODY_NET] = ("metal1", ring.metal[0])

    # add the pins
    label_ports(cell, pins, PORTS)

    nets = chain_nets(parameters.legs)
    netlist = render("poly_resistor.spice.j2", name=name, legs=legs, chain=list(zip(nets, nets[1:])), ports=PORTS,
                     model=MODEL, body=BODY_NET, width=R.XPOLY_WIDTH, length=length * parameters.legs,
                     leg_length=length)
    return Primitive(cell, netlist, [], PORTS, pins)
