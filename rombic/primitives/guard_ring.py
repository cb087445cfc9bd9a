"""Guard rings around a box, or around another primitive drawn in the same cell."""

from dataclasses import dataclass

from rombic import rules as R
from rombic.primitives.base import Primitive, nanometres
from rombic.primitives.template import render
from rombic.ring import draw_ring
from rombic.row import LayoutError
from rombic.tcl import Cell, Rect


@dataclass(frozen=True)
class RingParameters:
    """A box of width by height um to enclose, the name of a primitive cell to draw inside, or both.

    With both, the box is centred on the cell. contacts is the number of contact rows across the ring.
    """

    width: float = None
    height: float = None
    inside: str = None
    contacts: int = 1


def inner_primitive(name):
    # the cell table names the rings too, so it is read only when a ring is built
    from rombic import primitives

    cells = primitives.cells()
    if name not in cells:
        raise LayoutError(f"inside = {name!r} is not a primitive cell")
    module, parameters = cells[name]
    if module.__name__.endswith("_ring"):
        raise LayoutError(f"inside = {name!r} is a ring; a ring encloses a device cell")
    return module.build(name, parameters)


def given_box(parameters):
    """The box that width and height ask for, or None where the ring is sized to its contents."""
    if (parameters.width is None) != (parameters.height is None):
        raise LayoutError("a ring's box needs both width and height")
    if parameters.width is None:
        if parameters.inside is None:
            raise LayoutError("a ring needs a box (width and height), a cell inside, or both")
        return None
    return Rect(0, 0, nanometres("width", parameters.width), nanometres("height", parameters.height))


def fit_box(box, contents):
    """Centre the given box on what it must hold, on the grid, and fail if it is too small."""
    least = contents.grow(R.RING_CLEARANCE)
    if box is None:
        return least
    if box.width < least.width or box.height < least.height:
        raise LayoutError(f"box {box.width / 1000} x {box.height / 1000} um cannot hold "
                          f"{least.width / 1000} x {least.height / 1000} um, the enclosed cell and "
                          f"{R.RING_CLEARANCE / 1000} um around it")
    x1 = least.x1 - (box.width - least.width) // 2 // R.GRID * R.GRID
    y1 = least.y1 - (box.height - least.height) // 2 // R.GRID * R.GRID
    return box.shift(x1, y1)


def tie_rail(cell, ring, inner):
    """Run the enclosed cell's rail out to the ring's left side on metal1."""
    layer, rail = inner.pins[inner.rail]
    cell.paint(layer, Rect(ring.box.x1, rail.y1, rail.x1, rail.y2))


def build(name, parameters, kind):
    """Cell, netlist text and rows of one ring; nothing is written here."""
    cell = Cell(name)
    box = given_box(parameters)

    # place the enclosed primitive, and keep the ring clear of it
    inner = None
    if parameters.inside is not None:
        inner = inner_primitive(parameters.inside)
        cell.place(inner.cell, labels=False)
        box = fit_box(box, inner.cell.bbox())

    # draw the ring
    ring = draw_ring(cell, box, kind, parameters.contacts)

    # tie the enclosed rail when it is the ring's own net, and add the pins
    ports = [ring.net]
    pins = {ring.net: ("metal1", ring.metal[0])}
    rows = []
    about = f"{kind} ring around a {box.width / 1000:g} x {box.height / 1000:g} um box"
    if inner is not None:
        rows = inner.rows
        about = f"{kind} ring around {parameters.inside}"
        if inner.rail == ring.net:
            tie_rail(cell, ring, inner)
            pins = dict(inner.pins)
            ports = list(inner.ports)
        else:
            pins.update(inner.pins)
            ports = list(inner.ports) + [ring.net]
    for net in ports:
        layer, rect = pins[net]
        cell.label(net, layer, rect)

    netlist = render("guard_ring.spice.j2", name=name, about=about, ports=ports, rows=rows)
    return Primitive(cell, netlist, rows, ports, pins)
