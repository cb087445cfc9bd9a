"""Composer: signed-off cells placed as Magic subcells, with wells, rings, routes and pins drawn around them."""

from dataclasses import dataclass, field

from rombic import rules as R
from rombic.primitives.base import Primitive
from rombic.ring import draw_ring
from rombic.row import LayoutError
from rombic.tcl import Cell, Instance, Rect

# Magic's getcell orientations, as the matrix (xx, xy, yx, yy) that takes a child point to the parent
ORIENTATIONS = {
    "0": (1, 0, 0, 1),
    "90": (0, 1, -1, 0),
    "180": (-1, 0, 0, -1),
    "270": (0, -1, 1, 0),
    "h": (-1, 0, 0, 1),
    "v": (1, 0, 0, -1),
}

ROUTED = ("metal1", "metal2", "metal3")
SPACE = {"metal1": R.M1_SPACE, "metal2": R.M2_SPACE, "metal3": R.M3_SPACE}

# a riser is one via2 wide, and a horizontal run covers a via2 with met3.4 to spare
RISER = R.VIA2_DRAWN
RUN = R.VIA2 + 2 * R.M3_VIA2_ENCLOSURE_ADJACENT
RISER_END = R.M2_VIA2_ENCLOSURE_END - R.M2_VIA2_ENCLOSURE
STEP = R.M2_WIDTH
VIA_STEP = 300
PAD_LARGEST = 1000
RISE_LEAST = RUN + R.M3_SPACE
REACH = 40000
TRUNK_TRIES = 60
TRUNK_LEAST = 1000


class ComposeError(LayoutError):
    pass


@dataclass(frozen=True)
class Placement:
    """A cell at origin (nm), where its own (0, 0) lands, turned as Magic's getcell names it, with the
    net on each of its ports."""

    name: str
    cell: Primitive
    origin: tuple
    orientation: str = "0"
    nets: dict = field(default_factory=dict)

    def moved(self, rect):
        xx, xy, yx, yy = ORIENTATIONS[self.orientation]
        x1, y1 = xx * rect.x1 + xy * rect.y1, yx * rect.x1 + yy * rect.y1
        x2, y2 = xx * rect.x2 + xy * rect.y2, yx * rect.x2 + yy * rect.y2
        ox, oy = self.origin
        return Rect(min(x1, x2) + ox, min(y1, y2) + oy, max(x1, x2) + ox, max(y1, y2) + oy)

    @property
    def box(self):
        return self.moved(self.cell.cell.bbox())

    def pin(self, port):
        layer, rect = self.cell.pins[port]
        return layer, self.moved(rect)


@dataclass(frozen=True)
class Region:
    """Cells that one ring closes: kind is ptap or ntap, as in rombic.ring."""

    kind: str
    cells: tuple


@dataclass
class Block:
    """The composed cell being drawn, its placements and every routed shape with its net."""

    cell: Cell
    placements: dict
    shapes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)

    def paint(self, layer, rect, net):
        self.cell.paint(layer, rect)
        if layer in ROUTED:
            self.shapes.append((layer, rect, net))
        return rect


def check_placements(placements):
    """Refuse a turn Magic lacks, a port a cell lacks, a port left unconnected and overlapping boxes."""
    names = [placement.name for placement in placements]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ComposeError(f"cells placed under one name twice: {', '.join(twice)}")
    for placement in placements:
        if any(value % R.GRID for value in placement.origin):
            raise ComposeError(f"{placement.name}: origin {placement.origin} is off the {R.GRID} nm grid")
        if placement.orientation not in ORIENTATIONS:
            raise ComposeError(f"{placement.name}: orientation {placement.orientation!r} is not one of "
                               f"{', '.join(ORIENTATIONS)}")
        lacking = [port for port in placement.nets if port not in placement.cell.ports]
        if lacking:
            raise ComposeError(f"{placement.name}: cell {placement.cell.cell.name} has no port {', '.join(lacking)}")
        open_ports = [port for port in placement.cell.ports if port not in placement.nets]
        if open_ports:
            raise ComposeError(f"{placement.name}: port {', '.join(open_ports)} of {placement.cell.cell.name} "
                               f"is on no net")
    for index, first in enumerate(placements):
        for second in placements[index + 1:]:
            if overlap(first.box, second.box):
                raise ComposeError(f"cells {first.name} and {second.name} overlap: {first.box} and {second.box}")


def overlap(first, second):
    """True when two rectangles share area; touching edges do not count."""
    return first.x1 < second.x2 and second.x1 < first.x2 and first.y1 < second.y2 and second.y1 < first.y2


def place(name, placements):
    """A block holding every placement as a subcell, with their metal as obstacles on their nets."""
    check_placements(placements)
    cell = Cell(name)
    block = Block(cell, {placement.name: placement for placement in placements})
    for placement in placements:
        cell.instances.append(Instance(placement.cell.cell, placement.origin, placement.orientation,
                                       placement.box))
        block.shapes += cell_obstacles(placement) + pad_reserves(placement)
    return block


def pad_reserves(placement):
    """Metal2 kept free over each small metal1 pad, for the via1 that its own net will need there."""
    reserves = []
    for port in placement.cell.ports:
        layer, rect = placement.pin(port)
        if layer == "metal1" and max(rect.width, rect.height) <= PAD_LARGEST:
            reserves.append(("metal2", rect, placement.nets[port]))
    return reserves


def cell_obstacles(placement):
    """Each metal shape of a placed cell, with the net of the port it touches, or None."""
    pins = [(placement.nets[port], *placement.pin(port)) for port in placement.cell.ports]
    found = []
    for layer, rect in flat_shapes(placement.cell.cell):
        if layer not in ROUTED:
            continue
        rect = placement.moved(rect)
        nets = {net for net, pin_layer, pin in pins if pin_layer == layer and touches(rect, pin)}
        found.append((layer, rect, nets.pop() if len(nets) == 1 else None))
    return found


def flat_shapes(cell):
    """Every shape of a cell and of the subcells it places, in the cell's own coordinates."""
    shapes = [(shape.layer, shape.rect) for shape in cell.shapes]
    for instance in cell.instances:
        placement = Placement("", None, instance.origin, instance.orientation)
        shapes += [(layer, placement.moved(rect)) for layer, rect in flat_shapes(instance.cell)]
    return shapes


def touches(first, second):
    return first.x1 <= second.x2 and second.x1 <= first.x2 and first.y1 <= second.y2 and second.y1 <= first.y2


def draw_regions(block, regions):
    """A ring around each region's cells; an n-tap ring carries the n-well over all it closes.

    Returns the rings by net.
    """
    rings = {}
    for region in regions:
        missing = [name for name in region.cells if name not in block.placements]
        if missing:
            raise ComposeError(f"a {region.kind} ring names cells that are not placed: {', '.join(missing)}")
        box = block.placements[region.cells[0]].box
        for name in region.cells[1:]:
            box = box.union(block.placements[name].box)
        box = box.grow(R.RING_CLEARANCE)
        ring = draw_ring(block.cell, box, region.kind)
        check_ring(block, region, ring)
        for side in ring.metal:
            block.shapes.append(("metal1", side, ring.net))
        rings.setdefault(ring.net, []).append(ring)
    return rings


def check_ring(block, region, ring):
    """Refuse a ring that runs into a cell it does not close."""
    for placement in block.placements.values():
        if placement.name not in region.cells and overlap(ring.outer, placement.box):
            raise ComposeError(f"the {region.kind} ring around {', '.join(region.cells)} runs into "
                               f"{placement.name}")


def conflicts(block, layer, rect, net):
    """True when a new shape comes closer than the layer's spacing to metal of another net, or to metal of
    its own net that it does not touch."""
    reach = rect.grow(SPACE[layer])
    return any(found == layer and overlap(reach, shape) and (other != net or not touches(rect, shape))
               for found, shape, other in block.shapes)


def clear(block, shapes, net):
    return not any(layer in ROUTED and conflicts(block, layer, rect, net) for layer, rect in shapes)


def square(x, y, side):
    return Rect(x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def lift(x, y):
    """Metal1 pad and via1 under a metal2 riser or pad at (x, y)."""
    via = square(x, y, R.VIA1_DRAWN)
    return [("metal1", via.grow(R.M1_VIA1_ENCLOSURE_END - R.M1_VIA1_ENCLOSURE, 0)), ("via1", via)]


def via_stack(x, y, layer, sense):
    """Shapes that take a pin on layer at (x, y) up to metal3, and where the metal3 run starts.

    A via2 stacked on a via1 fails Magic's via2.4a, so from metal1 the via2 sits one step beside the via1.
    """
    if layer == "metal3":
        return [], x
    start = x + sense * VIA_STEP if layer == "metal1" else x
    low, high = sorted((x, start))
    pad = Rect(low - RISER // 2 - RISER_END, y - RISER // 2, high + RISER // 2 + RISER_END, y + RISER // 2)
    shapes = lift(x, y) if layer == "metal1" else []
    return shapes + [("metal2", pad), ("via2", square(start, y, R.VIA2_DRAWN))], start


def riser(x, y1, y2, start):
    """Metal2 from y1 up or down to a via2 at y2. It starts on a metal2 pin, on a via1 or on a via2."""
    reach = RISER // 2 + RISER_END
    back = {"metal2": 0, "via1": R.VIA1_DRAWN // 2 + R.M2_VIA1_ENCLOSURE_END - R.M2_VIA1_ENCLOSURE,
            "via2": reach}[start]
    sense = 1 if y2 >= y1 else -1
    low, high = sorted((y1 - sense * back, y2 + sense * reach))
    shapes = [("metal2", Rect(x - RISER // 2, low, x + RISER // 2, high)), ("via2", square(x, y2, R.VIA2_DRAWN))]
    if start == "via2":
        shapes.append(("via2", square(x, y1, R.VIA2_DRAWN)))
    return shapes


def run(x1, x2, y):
    low, high = min(x1, x2), max(x1, x2)
    return ("metal3", Rect(low - RUN // 2, y - RUN // 2, high + RUN // 2, y + RUN // 2))


def on_grid(value):
    return value // R.GRID * R.GRID


def middle(low, high):
    return on_grid((low + high) // 2)


def direct_risers(layer, rect, trunk_y):
    """A riser straight from the pin to the trunk, at each step along a metal1 or metal2 pin."""
    y = middle(rect.y1, rect.y2)
    if layer == "metal3" or 0 < abs(trunk_y - y) < RISE_LEAST:
        return
    places = list(range(rect.x1 + RISER // 2, rect.x2 - RISER // 2 + 1, STEP)) or [middle(rect.x1, rect.x2)]
    for x in places:
        if layer == "metal1":
            yield abs(trunk_y - y), x, lift(x, y) + riser(x, y, trunk_y, "via1")
        else:
            yield abs(trunk_y - y), x, riser(x, y, trunk_y, "metal2")


def escape(layer, rect, trunk_y, sense):
    """A via stack at one end of the pin, a metal3 run out that way, and a riser to the trunk."""
    y = middle(rect.y1, rect.y2)
    if 0 < abs(trunk_y - y) < RISE_LEAST:
        return
    inset = RISER // 2 + RISER_END
    if rect.width <= 2 * inset:
        access = middle(rect.x1, rect.x2)
    else:
        access = on_grid(rect.x2 - inset if sense > 0 else rect.x1 + inset)
    start, access = via_stack(access, y, layer, sense)
    for offset in range(0, REACH, STEP):
        x = access + sense * offset
        shapes = start + [run(access, x, y)]
        if trunk_y != y:
            shapes += riser(x, y, trunk_y, "via2")
        yield offset + abs(trunk_y - y) + STEP, x, shapes


def ways(layer, rect, trunk_y):
    """Candidate routes from a pin, as runs each in order of length."""
    return [direct_risers(layer, rect, trunk_y), escape(layer, rect, trunk_y, 1), escape(layer, rect, trunk_y, -1)]


def connect(block, net, pin, trunk_y):
    """The shortest clear way from one pin to a trunk at trunk_y, as (x on the trunk, shapes), or None."""
    best = None
    for layer, rect in pin:
        for candidates in ways(layer, rect, trunk_y):
            for length, x, shapes in candidates:
                if best is not None and length >= best[0]:
                    break
                if clear(block, shapes, net):
                    best = (length, x, shapes)
                    break
    return None if best is None else best[1:]


def trunk_levels(block, pins):
    """Trunk heights over the block, nearest first to where the pins lie."""
    box = block.cell.bbox()
    heights = [(rect.y1 + rect.y2) // 2 for _, pin in pins for _, rect in pin[:1]]
    levels = range((box.y1 + RUN) // R.GRID * R.GRID, box.y2 - RUN, STEP)
    return sorted(levels, key=lambda y: (sum(abs(y - height) for height in heights), y))[:TRUNK_TRIES]


def route_net(block, net, pins):
    """Join every pin of net with a metal3 trunk; returns the trunk.

    Each pin's way is painted before the next is sought, so the net's own pieces keep their spacing too.
    A level whose trunk cannot be drawn is taken back whole.
    """
    stuck = {}
    for trunk_y in trunk_levels(block, pins):
        mark = (len(block.shapes), len(block.cell.shapes))
        xs = []
        for where, pin in pins:
            found = connect(block, net, pin, trunk_y)
            if found is None:
                stuck[where] = stuck.get(where, 0) + 1
                break
            xs.append(found[0])
            for layer, rect in found[1]:
                block.paint(layer, rect, net)
        else:
            trunk = run(*trunk_span(xs), trunk_y)
            if clear(block, [trunk], net):
                return block.paint(*trunk, net)
        del block.shapes[mark[0]:]
        del block.cell.shapes[mark[1]:]
    worst = ", ".join(f"{where} at {count} levels" for where, count in sorted(stuck.items()))
    raise ComposeError(f"net {net}: no clear route joins its {len(pins)} pins on metal2 and metal3 "
                       f"(no way out of {worst or 'the trunk, which is blocked at every level'})")


def trunk_span(xs):
    """From the first riser to the last, and never shorter than metal3's least area allows."""
    low, high = min(xs), max(xs)
    if high - low < TRUNK_LEAST:
        centre = middle(low, high)
        low, high = centre - TRUNK_LEAST // 2, centre + TRUNK_LEAST // 2
    return low, high


def net_pins(block, net, rings):
    """Each pin on net, as its alternative shapes: one for a port, the four sides for a ring."""
    pins = []
    for placement in block.placements.values():
        for port, found in placement.nets.items():
            if found == net:
                pins.append((f"{placement.name}.{port}", [placement.pin(port)]))
    for index, ring in enumerate(rings.get(net, [])):
        pins.append((f"{net} ring {index + 1}", [("metal1", side) for side in ring.metal]))
    return pins


def route(block, order, rings=None):
    """Route the nets in the order given, most sensitive first; every routed net gets a trunk."""
    rings = rings or {}
    for net in order:
        pins = net_pins(block, net, rings)
        if not pins:
            raise ComposeError(f"net {net} is not on a port of any placed cell")
        block.pins[net] = ("metal3", route_net(block, net, pins))


def label_pins(block, ports):
    """Label each port of the block on its trunk, or on a copy of the one cell pin it has."""
    for net in ports:
        if net not in block.pins:
            pins = net_pins(block, net, {})
            if len(pins) != 1:
                raise ComposeError(f"port {net} is not routed and is on {len(pins)} cell pins, not one")
            layer, rect = pins[0][1][0]
            block.pins[net] = (layer, block.paint(layer, rect, net))
        layer, rect = block.pins[net]
        block.cell.label(net, layer, rect)


def subcircuit(name, ports, placements):
    """The block's netlist: each distinct cell's own subcircuit, then one instance per placement."""
    texts, seen = [], set()
    for placement in placements:
        if placement.cell.cell.name not in seen:
            seen.add(placement.cell.cell.name)
            texts.append(placement.cell.netlist.rstrip("\n"))
    lines = [f".subckt {name} {' '.join(ports)}"]
    for placement in placements:
        nets = " ".join(placement.nets[port] for port in placement.cell.ports)
        lines.append(f"X{placement.name} {nets} {placement.cell.cell.name}")
    lines.append(f".ends {name}")
    return "\n\n".join(texts + ["\n".join(lines)]) + "\n"


def compose(name, ports, placements, regions, order):
    """Place, draw rings, route and label: a block that holds exactly the placed cells' devices."""
    block = place(name, placements)
    rings = draw_regions(block, regions)
    route(block, order, rings)
    label_pins(block, ports)
    return Primitive(block.cell, subcircuit(name, ports, placements), [], list(ports), dict(block.pins))
