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
CUTS = ("via1", "via2")
VIAS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4")}
SPACE = {"metal1": R.M1_SPACE, "metal2": R.M2_SPACE, "metal3": R.M3_SPACE,
         "via1": R.VIA1_SPACE, "via2": R.VIA2_SPACE}

# a riser is one via2 wide, and a horizontal run covers a via2 with met3.4 to spare
RISER = R.VIA2_DRAWN
RUN = R.VIA2 + 2 * R.M3_VIA2_ENCLOSURE_ADJACENT
RISER_END = R.M2_VIA2_ENCLOSURE_END - R.M2_VIA2_ENCLOSURE
STEP = R.M2_WIDTH
VIA_STEP = 300
PAD_LARGEST = 1000
WIDE_METAL = 3000
BIN = 4000
JOG_RISES = (700, -700, 1400, -1400, 2100, -2100)
DROP_DEPTH = 1500

RISE_LEAST = RUN + R.M3_SPACE
RUN_LEAST = -(-R.M3_AREA // RUN)
REACH = 40000
JOG_REACH = REACH
TRUNK_TRIES = 400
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
    """Cells that one ring closes: kind is ptap or ntap, as in rombic.ring. A named region's ring can be
    routed to by name."""

    kind: str
    cells: tuple
    name: str = ""


@dataclass(frozen=True)
class Pad:
    """Metal that the block draws for a net before routing, such as a supply rail or a pin at its edge.
    A port with a pad is labelled on it."""

    name: str
    net: str
    layer: str
    rect: Rect


@dataclass
class Block:
    """The composed cell being drawn, its placements and every routed shape with its net."""

    cell: Cell
    placements: dict
    shapes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    rings: dict = field(default_factory=dict)
    pads: dict = field(default_factory=dict)
    index: dict = field(default_factory=dict)
    indexed: int = 0
    jogs: bool = False
    cuts: bool = False
    boundary: Rect = None

    def paint(self, layer, rect, net):
        self.cell.paint(layer, rect)
        if layer in ROUTED or (self.cuts and layer in CUTS):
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


def place(name, placements, careful=False):
    """A block holding every placement as a subcell, with their metal as obstacles on their nets.

    A careful block also keeps its routes' vias off the cells' vias and MIM plates, and lets a pin whose
    own height is taken jog to another.
    """
    check_placements(placements)
    cell = Cell(name)
    block = Block(cell, {placement.name: placement for placement in placements}, jogs=careful, cuts=careful)
    for placement in placements:
        cell.instances.append(Instance(placement.cell.cell, placement.origin, placement.orientation,
                                       placement.box))
        block.shapes += cell_obstacles(placement) + pad_reserves(placement)
        if careful:
            block.shapes += cell_cuts(placement)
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
    """Each metal shape of a placed cell, with the net of the port it touches, or None.

    Metal3 wider than 3 um is kept m3.3cd's wider spacing off, by drawing it that much larger.
    """
    shapes = [(layer, placement.moved(rect)) for layer, rect in flat_shapes(placement.cell.cell)]
    pins = [(placement.nets[port], layer, rect) for port in placement.cell.ports
            for layer, rect in pin_shapes(placement, port)]
    pins += through_vias(pins, shapes)
    found = capm_reserves(shapes, pins)
    for layer, rect in shapes:
        if layer not in ROUTED:
            continue
        nets = {net for net, pin_layer, pin in pins if pin_layer == layer and touches(rect, pin)}
        if layer == "metal3" and min(rect.width, rect.height) > WIDE_METAL:
            rect = rect.grow(R.WIDE_METAL_SPACE - R.M3_SPACE)
        found.append((layer, rect, nets.pop() if len(nets) == 1 else None))
    return found


def capm_reserves(shapes, pins):
    """Metal3 kept capm.11's spacing off each MIM plate, on the net of the bottom plate under it, which a
    route of that net may join."""
    found = []
    for layer, rect in shapes:
        if layer == "mimcap":
            nets = {net for net, pin_layer, pin in pins if pin_layer == "metal3" and overlap(rect, pin)}
            found.append(("metal3", rect.grow(R.CAPM_M3_SPACE - R.M3_SPACE), nets.pop() if len(nets) == 1 else None))
    return found


def cell_cuts(placement):
    """A placed cell's via1 and via2, and its MIM plates as via2 grown by capm.8 less via2.2, so that a
    route's via keeps both spacings."""
    found = []
    for layer, rect in flat_shapes(placement.cell.cell):
        rect = placement.moved(rect)
        if layer in CUTS:
            found.append((layer, rect, None))
        elif layer == "via3":
            found.append(("via2", rect, None))
        elif layer == "mimcap":
            found.append(("via2", rect.grow(R.CAPM_VIA2_SPACE - R.VIA2_SPACE), None))
    return found


def through_vias(pins, shapes):
    """Each via of a cell that lands on a pin, as a place on the metal at its other end with the pin's net."""
    found = []
    for via, (low, high) in VIAS.items():
        for layer, rect in shapes:
            if layer != via:
                continue
            for net, pin_layer, pin in pins:
                if pin_layer in (low, high) and touches(rect, pin):
                    found.append((net, high if pin_layer == low else low, rect))
    return found


def pin_shapes(placement, port, above=False):
    """The metal that a route may land on for a port: the pin itself, or for a metal4 pin the cell's own
    metal3 under the via3 that it lands on. With above, a metal1 pin that the cell's own via1 already
    joins to metal2 offers that metal2 too."""
    layer, rect = placement.pin(port)
    if layer == "metal1" and above:
        shapes = [(found, placement.moved(shape)) for found, shape in flat_shapes(placement.cell.cell)]
        vias = [shape for found, shape in shapes if found == "via1" and touches(shape, rect)]
        return [(layer, rect)] + [("metal2", shape) for found, shape in shapes
                                  if found == "metal2" and any(touches(shape, via) for via in vias)]
    if layer != "metal4":
        return [(layer, rect)]
    shapes = [(found, placement.moved(shape)) for found, shape in flat_shapes(placement.cell.cell)]
    vias = [shape for found, shape in shapes if found == "via3" and touches(shape, rect)]
    below = [("metal3", shape) for found, shape in shapes
             if found == "metal3" and any(touches(shape, via) for via in vias)]
    if not below:
        raise ComposeError(f"{placement.name}: port {port} is on metal4 with no via3 down to metal3")
    return below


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
        if region.name:
            block.rings[region.name] = ring
    return rings


def draw_pads(block, pads):
    """Paint each pad on its net before any route, so that routes keep clear of it or join it."""
    for pad in pads:
        if pad.name in block.pads or pad.name in block.placements or pad.name in block.rings:
            raise ComposeError(f"pad {pad.name} takes a name that is already used")
        block.paint(pad.layer, pad.rect, pad.net)
        block.pads[pad.name] = pad


def check_ring(block, region, ring):
    """Refuse a ring that runs into a cell it does not close."""
    for placement in block.placements.values():
        if placement.name not in region.cells and overlap(ring.outer, placement.box):
            raise ComposeError(f"the {region.kind} ring around {', '.join(region.cells)} runs into "
                               f"{placement.name}")


def bins(rect):
    return [(x, y) for x in range(rect.x1 // BIN, rect.x2 // BIN + 1) for y in range(rect.y1 // BIN, rect.y2 // BIN + 1)]


def take_back(block, mark):
    """Drop every shape drawn since mark, a count of (routed shapes, painted shapes), from the block and
    from its index, so that shapes drawn next are binned again."""
    del block.shapes[mark[0]:]
    del block.cell.shapes[mark[1]:]
    block.indexed = min(block.indexed, mark[0])


def near(block, layer, rect):
    """The block's shapes on layer whose bins meet rect's. Shapes appended since the last call are binned
    first; an entry left by a shape that was taken back points past the list's end or at a later shape,
    which the caller's own overlap test then judges."""
    count = len(block.shapes)
    block.indexed = min(block.indexed, count)
    for number in range(block.indexed, count):
        found, shape, _ = block.shapes[number]
        for key in bins(shape):
            block.index.setdefault((found, key), []).append(number)
    block.indexed = count
    numbers = {number for key in bins(rect) for number in block.index.get((layer, key), ()) if number < count}
    return [block.shapes[number] for number in sorted(numbers)]


def conflicts(block, layer, rect, net):
    """True when a new shape comes closer than the layer's spacing to metal of another net, or to metal of
    its own net that it does not touch. A via comes no closer than its spacing to any other via of its
    layer, of any net, unless it is the same square on the same net."""
    return blocking(block, layer, rect, net) is not None


def blocking(block, layer, rect, net):
    """The first shape that a new shape on net would come too close to, as (layer, rect, net), or None."""
    reach = rect.grow(SPACE[layer])
    for found, shape, other in near(block, layer, reach):
        if found != layer or not overlap(reach, shape):
            continue
        if layer in CUTS and (other != net or shape != rect):
            return found, shape, other
        if layer not in CUTS and (other != net or not touches(rect, shape)):
            return found, shape, other
    return None


def clear(block, shapes, net):
    """No shape conflicts, and none leaves the block's boundary where it has one."""
    kept = ROUTED + CUTS if block.cuts else ROUTED
    if block.boundary and not all(inside(rect, block.boundary) for layer, rect in shapes if layer in kept):
        return False
    return not any(layer in kept and conflicts(block, layer, rect, net) for layer, rect in shapes)


def inside(rect, box):
    return box.x1 <= rect.x1 and rect.x2 <= box.x2 and box.y1 <= rect.y1 and rect.y2 <= box.y2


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
    """A metal3 run, never shorter than m3.6's least area allows."""
    low, high = min(x1, x2), max(x1, x2)
    short = RUN_LEAST - (high - low + RUN)
    if short > 0:
        low, high = low - on_grid(short // 2 + R.GRID), high + on_grid(short // 2 + R.GRID)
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
        # a riser just past the stack's metal2 pad would leave a gap under m2.2 to it
        if start and 0 < offset - RISER - RISER_END < R.M2_SPACE:
            continue
        x = access + sense * offset
        shapes = start + [run(access, x, y)]
        if trunk_y != y:
            shapes += riser(x, y, trunk_y, "via2")
        yield offset + abs(trunk_y - y) + STEP, x, shapes


def ways(layer, rect, trunk_y):
    """Candidate routes from a pin, as runs each in order of length."""
    return [direct_risers(layer, rect, trunk_y), escape(layer, rect, trunk_y, 1), escape(layer, rect, trunk_y, -1)]


def drops(layer, rect, trunk_y):
    """From a metal3 pin, a via2 near its lower or upper edge and a metal2 riser from there to the trunk:
    the way onto a MIM bottom plate, which its own dummies close in on metal3."""
    if layer != "metal3" or rect.height < R.VIA2_DRAWN + 2 * R.M3_VIA2_ENCLOSURE_ADJACENT:
        return
    edge = R.VIA2_DRAWN // 2 + R.M3_VIA2_ENCLOSURE_ADJACENT
    low, high = rect.y1 + edge, rect.y2 - edge
    heights = sorted({on_grid(y) for y in list(range(low, min(high, low + DROP_DEPTH) + 1, STEP)) +
                      list(range(high, max(low, high - DROP_DEPTH) - 1, -STEP))})
    places = sorted({on_grid(rect.x1 + edge), middle(rect.x1, rect.x2), on_grid(rect.x2 - edge)})
    for y in sorted(heights, key=lambda y: abs(trunk_y - y)):
        if 0 < abs(trunk_y - y) < RISE_LEAST:
            continue
        for x in places:
            yield abs(trunk_y - y), x, riser(x, y, trunk_y, "via2")


def careful_ways(layer, rect, trunk_y):
    return ways(layer, rect, trunk_y) + [drops(layer, rect, trunk_y)]


def jog(layer, rect, trunk_y, rise, sense):
    """A metal2 jog from one end of a metal1 or metal2 pin up or down by rise, a metal3 run out that way
    from there, and a riser to the trunk: the way out for a pin whose own height is taken."""
    if layer == "metal3":
        return
    y = middle(rect.y1, rect.y2)
    level = y + rise
    if 0 < abs(trunk_y - level) < RISE_LEAST:
        return
    inset = RISER // 2 + RISER_END
    access = middle(rect.x1, rect.x2) if rect.width <= 2 * inset else \
        on_grid(rect.x2 - inset if sense > 0 else rect.x1 + inset)
    start = lift(access, y) + riser(access, y, level, "via1") if layer == "metal1" else \
        riser(access, y, level, "metal2")
    for offset in range(0, JOG_REACH, STEP):
        x = access + sense * offset
        shapes = start + [run(access, x, level)]
        if trunk_y != level:
            shapes += riser(x, level, trunk_y, "via2")
        yield abs(rise) + offset + abs(trunk_y - level) + STEP, x, shapes


def jogs(layer, rect, trunk_y):
    return [jog(layer, rect, trunk_y, rise, sense) for rise in JOG_RISES for sense in (1, -1)]


def best_way(block, net, pin, trunk_y, found):
    best = None
    for layer, rect in pin:
        for candidates in found(layer, rect, trunk_y):
            for length, x, shapes in candidates:
                if best is not None and length >= best[0]:
                    break
                if clear(block, shapes, net):
                    best = (length, x, shapes)
                    break
    return best


def connect(block, net, pin, trunk_y):
    """The shortest clear way from one pin to a trunk at trunk_y, as (x on the trunk, shapes), or None.

    A block that allows jogs tries them where no straight way is clear.
    """
    best = best_way(block, net, pin, trunk_y, careful_ways if block.cuts else ways)
    if best is None and block.jogs:
        best = best_way(block, net, pin, trunk_y, jogs)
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
        take_back(block, mark)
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


def net_pins(block, net, rings, names=None):
    """Each pin on net, as its alternative shapes: one for a port, the four sides for a ring, and each pad.

    With names, only the pins of the placements, ports (as placement.port), named rings and pads that it
    lists.
    """
    pins = []
    for placement in block.placements.values():
        for port, found in placement.nets.items():
            where = f"{placement.name}.{port}"
            if found == net and (names is None or placement.name in names or where in names):
                pins.append((where, pin_shapes(placement, port, block.cuts)))
    if names is None:
        for index, ring in enumerate(rings.get(net, [])):
            pins.append((f"{net} ring {index + 1}", [("metal1", side) for side in ring.metal]))
    else:
        for name, ring in block.rings.items():
            if name in names and ring.net == net:
                pins.append((f"{name} ring", [("metal1", side) for side in ring.metal]))
    for pad in block.pads.values():
        if pad.net == net and (names is None or pad.name in names):
            pins.append((pad.name, [(pad.layer, pad.rect)]))
    return pins


def route(block, order, rings=None):
    """Route the nets in the order given, most sensitive first; every routed net gets a trunk.

    An entry (net, names) routes only the pins of the placements, named rings and pads listed, on a trunk
    of their own, so one net may be routed in groups that each join a ring or pad of that net.
    """
    rings = rings or {}
    for entry in order:
        net, names = (entry, None) if isinstance(entry, str) else entry
        pins = net_pins(block, net, rings, names)
        if not pins:
            raise ComposeError(f"net {net} is not on a port of any placed cell")
        trunk = ("metal3", route_net(block, net, pins))
        block.pins.setdefault(net, trunk)


def label_pins(block, ports):
    """Label each port of the block on its trunk, or on a copy of the one cell pin it has."""
    for net in ports:
        pads = [pad for pad in block.pads.values() if pad.net == net]
        if pads:
            block.pins[net] = (pads[0].layer, pads[0].rect)
        if net not in block.pins:
            pins = net_pins(block, net, {})
            if len(pins) != 1:
                raise ComposeError(f"port {net} is not routed and is on {len(pins)} cell pins, not one")
            layer, rect = pins[0][1][0]
            block.pins[net] = (layer, block.paint(layer, rect, net))
        layer, rect = block.pins[net]
        block.cell.label(net, layer, rect)


VIA_PITCH = {"via1": R.VIA1_DRAWN + R.VIA1_SPACE, "via2": R.VIA2_DRAWN + R.VIA2_SPACE}
VIA_SIDE = {"via1": R.VIA1_DRAWN, "via2": R.VIA2_DRAWN}
# metal past a drawn via square on every side, enough for the end enclosure of both metals
VIA_PATCH = max(R.M1_VIA1_ENCLOSURE_END - R.M1_VIA1_ENCLOSURE, R.M2_VIA2_ENCLOSURE_END - R.M2_VIA2_ENCLOSURE,
                R.M3_VIA2_ENCLOSURE_ADJACENT - R.M2_VIA2_ENCLOSURE)
STACKED = {"via1": "via2", "via2": "via1"}


def via_array(layer, area):
    """Drawn via squares filling area, centred in it."""
    side, pitch = VIA_SIDE[layer], VIA_PITCH[layer]
    places = []
    for low, high in ((area.x1, area.x2), (area.y1, area.y2)):
        count = (high - low - side) // pitch + 1
        if count < 1:
            return []
        start = on_grid(low + (high - low - side - (count - 1) * pitch) // 2)
        places.append([start + index * pitch for index in range(count)])
    return [Rect(x, y, x + side, y + side) for x in places[0] for y in places[1]]


def stacked(block, layer, rect):
    """True where a via would land on a via of the other level, which Magic's via2.4a refuses."""
    other = STACKED[layer]
    return any(found == other and overlap(rect, shape) for found, shape, _ in near(block, other, rect))


def draw_vias(block, layer, area, net, least=2):
    """Paint every clear via of an array over area on net; fails when fewer than least are clear."""
    drawn = 0
    for rect in via_array(layer, area):
        if not stacked(block, layer, rect) and clear(block, [(layer, rect)], net):
            block.paint(layer, rect, net)
            drawn += 1
    if drawn < least:
        raise ComposeError(f"net {net}: only {drawn} {layer} fit over {area}, not {least}")
    return drawn


def claim(block, layer, rect, net):
    """Put a cell's own metal that no port names, but that the cell joins to a port inside, on that
    port's net, so that routes of the net may land on it. Returns how many shapes lie there on net."""
    found = 0
    for number, (shape_layer, shape, other) in enumerate(block.shapes):
        if shape_layer == layer and other in (None, net) and overlap(shape, rect):
            block.shapes[number] = (shape_layer, shape, net)
            found += 1
    if not found:
        raise ComposeError(f"no {layer} that is unnamed or on {net} lies at {rect}")
    return found


def twin_offsets(layer):
    pitch = VIA_PITCH[layer]
    return [(pitch, 0), (-pitch, 0), (0, pitch), (0, -pitch), (pitch, pitch), (-pitch, pitch), (pitch, -pitch),
            (-pitch, -pitch), (2 * pitch, 0), (-2 * pitch, 0), (0, 2 * pitch), (0, -2 * pitch)]


def has_twin(block, layer, rect, net):
    reach = rect.grow(VIA_PITCH[layer] - VIA_SIDE[layer] + R.GRID)
    return any(found == layer and other == net and shape != rect and overlap(reach, shape)
               for found, shape, other in near(block, layer, reach))


def twin_patch(metal, rect, twin, whole=False):
    """Metal over a second via beside rect: the via's end enclosure along the step, the drawn square's
    own across it (metal3 takes its enclosure all round), reaching back to touch the first via's metal,
    or with whole over the first via too."""
    dx, dy = twin.x1 - rect.x1, twin.y1 - rect.y1
    grow_x = VIA_PATCH if dx or metal == "metal3" else 0
    grow_y = VIA_PATCH if dy or metal == "metal3" else 0
    grown = twin.grow(grow_x, grow_y)
    x1 = min(grown.x1, rect.x2) if dx > 0 else grown.x1
    x2 = max(grown.x2, rect.x1) if dx < 0 else grown.x2
    y1 = min(grown.y1, rect.y2) if dy > 0 else grown.y1
    y2 = max(grown.y2, rect.y1) if dy < 0 else grown.y2
    found = Rect(x1, y1, x2, y2)
    return found.union(rect.grow(grow_x, grow_y)) if whole else found


def double_vias(block, nets):
    """Give every routed via on nets a second via beside it, with the metal of both levels grown over
    it, so that no connection of a supply hangs on one via. Fails naming each via left single."""
    single = []
    for layer, rect, net in list(block.shapes):
        if layer not in CUTS or net not in nets or has_twin(block, layer, rect, net):
            continue
        for (dx, dy), whole in [(offset, whole) for offset in twin_offsets(layer) for whole in (False, True)]:
            twin = Rect(rect.x1 + dx, rect.y1 + dy, rect.x2 + dx, rect.y2 + dy)
            shapes = [(layer, twin)] + [(metal, twin_patch(metal, rect, twin, whole)) for metal in VIAS[layer]]
            if not stacked(block, layer, twin) and clear(block, shapes, net):
                for found, shape in shapes:
                    block.paint(found, shape, net)
                break
        else:
            single.append(f"{net} {layer} at {rect.center[0] / 1000:.3f}, {rect.center[1] / 1000:.3f} um")
    if single:
        raise ComposeError(f"{len(single)} supply vias have no room for a second via: " + "; ".join(single[:8]))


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


def compose(name, ports, placements, regions, order, pads=()):
    """Place, draw rings and pads, route and label: a block that holds exactly the placed cells' devices."""
    block = place(name, placements)
    rings = draw_regions(block, regions)
    draw_pads(block, pads)
    route(block, order, rings)
    label_pins(block, ports)
    return Primitive(block.cell, subcircuit(name, ports, placements), [], list(ports), dict(block.pins))
