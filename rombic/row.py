"""Transistor row: a finger pattern becomes diffusion, gates, contacts, straps and tracks.

A pattern such as DABBAD names one gate per letter. Devices in a row share one source
net, so neighbouring fingers of two devices meet on a source column and two fingers of
one device meet on its drain. D marks a dummy at either end of the row. The engine also
returns the netlist of what it drew, so the templates take their nets from here.
"""

from dataclasses import dataclass, field, replace

from rombic import rules as R
from rombic.tcl import Cell, Rect


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Flavour:
    model: str
    gate: str
    diff: str
    diff_contact: str
    tap: str
    tap_contact: str
    well: str
    rail: str


FLAVOURS = {
    "nfet_01v8": Flavour("sky130_fd_pr__nfet_01v8", "nfet", "ndiff", "ndc", "psd", "psc", "", "VSS"),
    "nfet_01v8_lvt": Flavour("sky130_fd_pr__nfet_01v8_lvt", "nfetlvt", "ndiff", "ndc", "psd", "psc", "", "VSS"),
    "pfet_01v8": Flavour("sky130_fd_pr__pfet_01v8", "pfet", "pdiff", "pdc", "nsd", "nsc", "nwell", "VDD"),
    "pfet_01v8_lvt": Flavour("sky130_fd_pr__pfet_01v8_lvt", "pfetlvt", "pdiff", "pdc", "nsd", "nsc", "nwell", "VDD"),
}

DUMMY = "D"
TAP_GAP = 300

# where a mirrored row's gate buses leave it: both past the right end, or the upper bus past the right end
# and the lower past the left, as mirror images about the middle of the row
RIGHT = "right"
LEFT = "left"
OPPOSITE = "opposite"
GATE_EXITS = (RIGHT, OPPOSITE)


@dataclass(frozen=True)
class Finger:
    """One drawn gate and the nets on its terminals."""

    index: int
    device: str
    drain: str
    gate: str
    source: str
    body: str
    drain_column: int

    @property
    def dummy(self):
        return self.device == DUMMY


@dataclass
class Row:
    pattern: str
    flavour: str
    width: int
    length: int
    fingers: list
    columns: list
    junctions: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    gate_pads: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    rail: Rect = None
    well: Rect = None

    @property
    def model(self):
        return FLAVOURS[self.flavour].model

    def shift(self, dx, dy):
        """The same row with every rectangle it reports moved, for a row drawn apart and placed."""
        def moved(rects):
            return {net: rect.shift(dx, dy) for net, rect in rects.items()}
        pins = {net: (layer, rect.shift(dx, dy)) for net, (layer, rect) in self.pins.items()}
        return replace(self, pins=pins, gate_pads=moved(self.gate_pads), tracks=moved(self.tracks),
                       rail=self.rail.shift(dx, dy), well=self.well and self.well.shift(dx, dy))

    def device_nets(self):
        """Gate and drain net of each device in the order the pattern first names it, dummies left out."""
        nets = {}
        for finger in self.fingers:
            if not finger.dummy:
                nets.setdefault(finger.device, (finger.gate, finger.drain))
        return nets


def check_parameters(pattern, flavour, width, length):
    """Stop, naming the parameter and the rule, before anything is drawn."""
    if flavour not in FLAVOURS:
        raise LayoutError(f"flavour {flavour!r} is not one of {sorted(FLAVOURS)}")
    if not isinstance(width, int) or width < R.GATE_WIDTH_MIN:
        raise LayoutError(f"W = {width / 1000} um is under the minimum transistor width "
                          f"of {R.GATE_WIDTH_MIN / 1000} um (difftap.2)")
    if width > R.WIDTH_MAX:
        raise LayoutError(f"W = {width / 1000} um is over the {R.WIDTH_MAX / 1000} um that one finger may have")
    if width % R.GRID:
        raise LayoutError(f"W = {width / 1000} um is off the {R.GRID / 1000} um grid")
    minimum = R.LENGTH_MIN[flavour]
    if not isinstance(length, int) or length < minimum:
        raise LayoutError(f"L = {length / 1000} um is under the {minimum / 1000} um that {flavour} "
                          f"needs (poly.1a and the kit's model bins)")
    if length > R.LENGTH_MAX or length % R.GRID:
        raise LayoutError(f"L = {length / 1000} um is off the grid or over {R.LENGTH_MAX / 1000} um")
    if not pattern:
        raise LayoutError("pattern is empty: the row needs at least one finger")
    for position, letter in enumerate(pattern):
        if letter != DUMMY and not ("A" <= letter <= "C"):
            raise LayoutError(f"pattern {pattern!r}: letter {letter!r} at {position} is not a device "
                              f"(A, B, C) or a dummy (D)")
    core = pattern.strip(DUMMY)
    if not core:
        raise LayoutError(f"pattern {pattern!r} has no device finger")
    if DUMMY in core:
        raise LayoutError(f"pattern {pattern!r}: a dummy inside the row would need its own diffusion break; "
                          f"dummies stand only at the ends")
    if len(set(core)) > 2:
        raise LayoutError(f"pattern {pattern!r}: a row has two gate buses, so at most two devices")


def source_columns(core, drains, source, offset=0):
    """Net of each diffusion column of the core, sources and drains alternating.

    Sources take the even columns where that works, or else the odd ones. A drain column
    must lie between two fingers of one device, so devices change only across a source.
    """
    misses = []
    for parity in (0, 1):
        columns = []
        for index in range(len(core) + 1):
            if index % 2 == parity:
                columns.append(source)
                continue
            neighbours = set(core[max(index - 1, 0):index + 1])
            if len(neighbours) > 1:
                misses.append(index)
                break
            columns.append(drains[neighbours.pop()])
        else:
            return columns
    first, second = (offset + miss for miss in misses)
    raise LayoutError(
        f"fingers {first - 1} and {first} (sources on the even columns) and fingers {second - 1} and "
        f"{second} (sources on the odd columns) would meet on a drain of two devices; devices sharing a "
        f"source may change only across a source column (for example AABB, ABBA or BBBBAABBBB)")


def assign_nets(pattern, drains, gates, source, rail):
    """Nets of every diffusion column and finger; fails where the fingers cannot share diffusion."""
    left = len(pattern) - len(pattern.lstrip(DUMMY))
    core = pattern.strip(DUMMY)
    for letter in set(core):
        if letter not in drains or letter not in gates:
            raise LayoutError(f"pattern {pattern!r}: device {letter} has no drain or gate net")
    try:
        core_columns = source_columns(core, drains, source, left)
    except LayoutError as error:
        raise LayoutError(f"pattern {pattern!r}: {error}") from None

    right = len(pattern) - left - len(core)
    columns = [core_columns[0]] * left + core_columns + [core_columns[-1]] * right
    fingers = []
    for index, letter in enumerate(pattern):
        a, b = columns[index], columns[index + 1]
        if letter == DUMMY:
            fingers.append(Finger(index, DUMMY, a, rail, b, rail, index))
        else:
            drain = drains[letter]
            if a == drain:
                fingers.append(Finger(index, letter, a, gates[letter], b, rail, index))
            else:
                fingers.append(Finger(index, letter, b, gates[letter], a, rail, index + 1))
    return columns, fingers


BUS_HEIGHT = R.LICON + 2 * R.POLY_LICON_ENCLOSURE_END


def lower_levels():
    """Bottom edges of the lower gate bus and the dummy pads, and the top edge of the tap."""
    bottom_bus_y = -(R.POLY_ENDCAP + R.POLY_SPACE) - BUS_HEIGHT
    dummy_pad_y = bottom_bus_y - R.POLY_SPACE - BUS_HEIGHT
    tap_top = dummy_pad_y - TAP_GAP
    return bottom_bus_y, dummy_pad_y, tap_top


def tap_reach(width):
    """Distance from the far edge of the diffusion to the centre line of the tap contacts.

    Magic's LU.2 and LU.3 grow 14.915 um out from the drawn tap contact, which is 15 um from its centre.
    """
    return width - lower_levels()[2] + R.TAP_LICON_ENCLOSURE + R.LICON // 2


def check_tap_reach(width):
    reach = tap_reach(width)
    if reach > R.TAP_REACH:
        raise LayoutError(f"W = {width / 1000} um puts the far edge of the diffusion {reach / 1000} um from the "
                          f"centre of the row's tap contacts, which LU.2 and LU.3 hold within {R.TAP_REACH / 1000} um; "
                          f"use more fingers of a smaller W")


@dataclass(frozen=True)
class Frame:
    """Where everything in a row sits: contact column centres, gate edges and the levels above and below."""

    width: int
    length: int
    centers: list
    gate_x: list
    pad_half: int
    top_bus_y: int
    bottom_bus_y: int
    dummy_pad_y: int
    tap_top: int

    def gate_center(self, index):
        # an odd multiple of the grid has no centre on it, so the contacts sit half a grid to the left
        return self.gate_x[index][0] + self.length // 2 // R.GRID * R.GRID

    def mirror(self, x):
        """x reflected about the middle of the row."""
        return self.centers[0] + self.centers[-1] - x


def row_frame(pattern, width, length):
    pitch = length + R.LICON + 2 * R.LICON_GATE_SPACE
    centers = [index * pitch for index in range(len(pattern) + 1)]
    edge = R.LICON // 2 + R.LICON_GATE_SPACE
    gate_x = [(centers[index] + edge, centers[index] + edge + length) for index in range(len(pattern))]
    pad_half = max(R.snap(length / 2), R.LICON // 2 + R.POLY_LICON_ENCLOSURE)
    return Frame(width, length, centers, gate_x, pad_half, width + R.POLY_ENDCAP + R.POLY_SPACE, *lower_levels())


def device_order(pattern, order=None):
    """Devices in the order the row first names them, or in the order given, which must name the same devices."""
    found = []
    for letter in pattern.strip(DUMMY):
        if letter not in found:
            found.append(letter)
    if order is None:
        return found
    if sorted(order) != sorted(found):
        raise LayoutError(f"pattern {pattern!r}: the device order {order!r} does not name its devices "
                          f"{''.join(found)} once each")
    return list(order)


def bus_nets(pattern, gates, order=None):
    """Devices in order, and the gate nets of the upper and lower bus.

    Devices that share a gate net share its bus.
    """
    order = device_order(pattern, order)
    gate_nets = []
    for letter in order:
        if gates[letter] not in gate_nets:
            gate_nets.append(gates[letter])
    return order, gate_nets[0], gate_nets[1] if len(gate_nets) > 1 else None


# the diffusion reaches this far past the centre of each end contact column
DIFF_END = R.LICON // 2 + R.DIFF_LICON_ENCLOSURE


@dataclass(frozen=True)
class Junction:
    """Drain and source junction of one finger: areas in square nanometres, perimeters in nanometres."""

    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float


def column_spans(frame):
    """Width of each diffusion column between its gate edges, the end columns out to the diffusion's edge."""
    edges = [frame.centers[0] - DIFF_END] + [x for gate in frame.gate_x for x in gate] + [frame.centers[-1] + DIFF_END]
    return [right - left for left, right in zip(edges[::2], edges[1::2])]


def junctions(fingers, frame):
    """Each finger's junctions as Magic extracts them: a column's whole rectangle, gate edges included,
    shared equally between the fingers on either side of it.
    """
    spans = column_spans(frame)
    sharers = [1] + [2] * (len(spans) - 2) + [1]

    def share(column):
        span, count = spans[column], sharers[column]
        return frame.width * span / count, 2 * (frame.width + span) / count

    found = []
    for finger in fingers:
        source_column = finger.index + 1 if finger.drain_column == finger.index else finger.index
        drain_area, drain_perimeter = share(finger.drain_column)
        source_area, source_perimeter = share(source_column)
        found.append(Junction(drain_area, source_area, drain_perimeter, source_perimeter))
    return found


def draw_diffusion_and_gates(cell, kind, frame, pattern, gates, top):
    assert DIFF_END + R.LICON_GATE_SPACE + R.LICON // 2 >= R.DIFF_PAST_GATE
    diff = cell.paint(kind.diff, Rect(frame.centers[0] - DIFF_END, 0, frame.centers[-1] + DIFF_END, frame.width))
    for index, letter in enumerate(pattern):
        x1, x2 = frame.gate_x[index]
        if letter == DUMMY:
            y1, y2 = frame.dummy_pad_y + BUS_HEIGHT, frame.width + R.POLY_ENDCAP
        elif gates[letter] == top:
            y1, y2 = -R.POLY_ENDCAP, frame.top_bus_y
        else:
            y1, y2 = frame.bottom_bus_y + BUS_HEIGHT, frame.width + R.POLY_ENDCAP
        cell.paint("poly", Rect(x1, y1, x2, y2))
    return diff


def draw_gate_bus(cell, frame, pattern, gates, net, y):
    """Poly bus across every gate of net, with a poly contact on each; returns the contacts and their li strip."""
    members = [index for index, each in enumerate(pattern) if each != DUMMY and gates[each] == net]
    x1 = frame.gate_center(members[0]) - frame.pad_half
    x2 = frame.gate_center(members[-1]) + frame.pad_half
    cell.paint("poly", Rect(x1, y, x2, y + BUS_HEIGHT))
    contacts = []
    for index in members:
        xc = frame.gate_center(index)
        rect = Rect(xc - R.LICON // 2, y + R.POLY_LICON_ENCLOSURE_END,
                    xc + R.LICON // 2, y + R.POLY_LICON_ENCLOSURE_END + R.LICON)
        cell.paint("pc", rect)
        contacts.append(rect)
    strip = Rect(contacts[0].x1 - R.LI_LICON_ENCLOSURE_END, contacts[0].y1,
                 contacts[-1].x2 + R.LI_LICON_ENCLOSURE_END, contacts[0].y2)
    return contacts, strip


# A pad bus's locali strip is widened over the contacts' own, towards the diffusion to li.3 from the
# diffusion columns' locali and away from it to li.3 from the lower end dummies' locali, the same both
# ways on the upper and the lower bus. A strip 0.17 um wide across a long row put about 1 kOhm between
# the pad and the far gates of the OTA's input pair.
BUS_LI_INWARD = (R.POLY_ENDCAP + R.POLY_SPACE + R.POLY_LICON_ENCLOSURE_END) - \
    (R.LI_LICON_ENCLOSURE_END - R.DIFF_LICON_ENCLOSURE) - R.LI_SPACE
BUS_LI_OUTWARD = (R.POLY_SPACE + BUS_HEIGHT + R.POLY_LICON_ENCLOSURE_END) - \
    (R.POLY_LICON_ENCLOSURE_END + R.LICON + R.LI_LICON_ENCLOSURE_END) - R.LI_SPACE


def draw_pad_bus(cell, frame, pattern, gates, net, y, start=None, side=RIGHT):
    """A gate bus that leaves on locali to a metal1 pad past the right end of the row, or past the left.

    start moves the end of the locali strip away from the pad, so that two buses can carry equal metal.
    """
    _, strip = draw_gate_bus(cell, frame, pattern, gates, net, y)
    pad_x = frame.centers[-1] + (R.VIA1_DRAWN // 2 + R.M1_SPACE) + 200 + 30
    if side == LEFT:
        pad_x = frame.mirror(pad_x)
    pad = Rect(pad_x - 200, strip.y1 + R.LICON // 2 - 200, pad_x + 200, strip.y1 + R.LICON // 2 + 200)
    if side == LEFT:
        x1, x2 = pad_x - R.LICON // 2, strip.x2 if start is None else start
    else:
        x1, x2 = strip.x1 if start is None else start, pad_x + R.LICON // 2
    below, above = (BUS_LI_INWARD, BUS_LI_OUTWARD) if y == frame.top_bus_y else (BUS_LI_OUTWARD, BUS_LI_INWARD)
    cell.paint("locali", Rect(x1, strip.y1 - below, x2, strip.y2 + above))
    cell.paint("mcon", Rect(pad_x - R.LICON // 2, strip.y1, pad_x + R.LICON // 2, strip.y2))
    cell.paint("metal1", pad)
    return pad


def draw_upper_bus(cell, frame, pattern, gates, net, start=None):
    return draw_pad_bus(cell, frame, pattern, gates, net, frame.top_bus_y, start)


def draw_lower_bus(cell, frame, pattern, gates, net):
    """The lower bus is strapped on metal1 along its whole length."""
    contacts, strip = draw_gate_bus(cell, frame, pattern, gates, net, frame.bottom_bus_y)
    cell.paint("locali", strip)
    for rect in contacts:
        cell.paint("mcon", rect)
    m1 = Rect(contacts[0].x1 - R.M1_MCON_ENCLOSURE_END, strip.y1 - R.M1_MCON_ENCLOSURE,
              contacts[-1].x2 + R.M1_MCON_ENCLOSURE_END, strip.y2 + R.M1_MCON_ENCLOSURE)
    return cell.paint("metal1", m1)


def draw_tap(cell, kind, frame, x1, x2):
    """Substrate tap under the row with its contacts, locali and metal1 rail; returns tap, li and rail."""
    tap_height = R.LICON + 2 * R.TAP_LICON_ENCLOSURE
    tap = cell.paint(kind.tap, Rect(x1, frame.tap_top - tap_height, x2, frame.tap_top))
    contact = cell.paint(kind.tap_contact, tap.grow(-R.TAP_LICON_ENCLOSURE))
    tap_li = cell.paint("locali", Rect(contact.x1 - R.LI_LICON_ENCLOSURE_END, contact.y1,
                                       contact.x2 + R.LI_LICON_ENCLOSURE_END, contact.y2))
    cell.paint("mcon", contact)
    rail = cell.paint("metal1", Rect(contact.x1 - R.M1_MCON_ENCLOSURE_END, contact.y1 - R.M1_MCON_ENCLOSURE,
                                     contact.x2 + R.M1_MCON_ENCLOSURE_END, contact.y2 + R.M1_MCON_ENCLOSURE))
    return tap, tap_li, rail


def dummy_runs(pattern):
    runs = []
    for index, letter in enumerate(pattern):
        if letter == DUMMY:
            if runs and runs[-1][-1] == index - 1:
                runs[-1].append(index)
            else:
                runs.append([index])
    return runs


def draw_dummy_gates(cell, frame, pattern, tap_li):
    """One poly pad per run of end dummies, each gate contacted down to the tap on locali."""
    for run in dummy_runs(pattern):
        x1 = frame.gate_center(run[0]) - frame.pad_half
        x2 = frame.gate_center(run[-1]) + frame.pad_half
        cell.paint("poly", Rect(x1, frame.dummy_pad_y, x2, frame.dummy_pad_y + BUS_HEIGHT))
        for index in run:
            xc = frame.gate_center(index)
            pc = Rect(xc - R.LICON // 2, frame.dummy_pad_y + R.POLY_LICON_ENCLOSURE_END,
                      xc + R.LICON // 2, frame.dummy_pad_y + R.POLY_LICON_ENCLOSURE_END + R.LICON)
            cell.paint("pc", pc)
            cell.paint("locali", Rect(pc.x1, tap_li.y1, pc.x2, pc.y2 + R.LI_LICON_ENCLOSURE_END))


def draw_implants(cell, kind, frame):
    for x1, x2 in frame.gate_x:
        cell.paint(kind.gate, Rect(x1, 0, x2, frame.width))


def track_levels(frame, nets):
    """One metal2 track per net above the upper bus, in the order given."""
    pitch = R.TRACK_HEIGHT + R.M2_SPACE
    base = frame.top_bus_y + BUS_HEIGHT + 2 * R.M1_MCON_ENCLOSURE + R.M1_SPACE
    return {net: base + index * pitch for index, net in enumerate(nets)}


def draw_columns(cell, kind, frame, columns, track_y):
    """Contacts, locali and a metal1 strap up to a via on its net's track for every diffusion column.

    Returns the span of the vias on each track.
    """
    spans = {}
    for xc, net in zip(frame.centers, columns):
        column = Rect(xc - R.LICON // 2, R.DIFF_LICON_ENCLOSURE,
                      xc + R.LICON // 2, frame.width - R.DIFF_LICON_ENCLOSURE)
        cell.paint(kind.diff_contact, column)
        cell.paint("locali", column.grow(0, R.LI_LICON_ENCLOSURE_END))
        cell.paint("mcon", column)
        via_y = track_y[net] + (R.TRACK_HEIGHT - R.VIA1_DRAWN) // 2
        via = Rect(xc - R.VIA1_DRAWN // 2, via_y, xc + R.VIA1_DRAWN // 2, via_y + R.VIA1_DRAWN)
        cell.paint("metal1", Rect(column.x1 - R.M1_MCON_ENCLOSURE, 0, column.x2 + R.M1_MCON_ENCLOSURE, via.y1))
        cell.paint("metal1", via.grow(0, R.M1_VIA1_ENCLOSURE_END - R.M1_VIA1_ENCLOSURE))
        cell.paint("via1", via)
        span = spans.get(net)
        spans[net] = via if span is None else span.union(via)
    return spans


def draw_tracks(cell, spans):
    return {net: cell.paint("metal2", span.grow(R.M2_VIA1_ENCLOSURE_END - R.M2_VIA1_ENCLOSURE,
                                                (R.TRACK_HEIGHT - R.VIA1_DRAWN) // 2))
            for net, span in spans.items()}


def even_spans(spans, nets):
    """The tracks of nets stretched to one common length, each on its own level."""
    x1 = min(spans[net].x1 for net in nets)
    x2 = max(spans[net].x2 for net in nets)
    return {net: Rect(x1, span.y1, x2, span.y2) if net in nets else span for net, span in spans.items()}


def first_contact_edge(frame, pattern):
    """Left edge of a gate bus's locali strip over the first device finger of the row."""
    first = len(pattern) - len(pattern.lstrip(DUMMY))
    return frame.gate_center(first) - R.LICON // 2 - R.LI_LICON_ENCLOSURE_END


def draw_well(cell, kind, frame, body, tap):
    if not kind.well:
        return None
    return cell.paint(kind.well, Rect(body.x1 - R.NWELL_DIFF_ENCLOSURE, tap.y1 - R.NWELL_TAP_ENCLOSURE,
                                      body.x2 + R.NWELL_DIFF_ENCLOSURE, frame.width + R.NWELL_DIFF_ENCLOSURE))


def check_exits(pattern, exits, mirrored, bottom):
    if exits not in GATE_EXITS:
        raise LayoutError(f"gate_exits = {exits!r}: the gate buses leave past the right end ({RIGHT!r}) "
                          f"or at opposite ends ({OPPOSITE!r})")
    if exits == OPPOSITE and not (mirrored and bottom):
        raise LayoutError(f"pattern {pattern!r}: gate buses leave at opposite ends only from a mirrored row "
                          f"with two of them")


def draw_buses(cell, frame, pattern, gates, top, bottom, mirrored, exits=RIGHT):
    """Both gate buses; returns the metal1 of each by net, the upper bus's pad first."""
    start = first_contact_edge(frame, pattern) if mirrored else None
    metal = {top: draw_upper_bus(cell, frame, pattern, gates, top, start)}
    if exits == OPPOSITE:
        # the lower strip is the upper one reflected in x, so both carry equal metal
        metal[bottom] = draw_pad_bus(cell, frame, pattern, gates, bottom, frame.bottom_bus_y, frame.mirror(start), LEFT)
    elif bottom and mirrored:
        metal[bottom] = draw_pad_bus(cell, frame, pattern, gates, bottom, frame.bottom_bus_y, start)
    elif bottom:
        metal[bottom] = draw_lower_bus(cell, frame, pattern, gates, bottom)
    return metal


def route_columns(cell, kind, frame, columns, source, drain_nets, mirrored):
    """Every diffusion column up to its net's metal2 track; returns the tracks by net."""
    nets = list(dict.fromkeys([source] + drain_nets))
    spans = draw_columns(cell, kind, frame, columns, track_levels(frame, nets))
    if mirrored:
        spans = even_spans(spans, drain_nets)
    return draw_tracks(cell, spans)


def draw_row(cell: Cell, pattern, flavour, width, length, drains, gates, source, labels=True, mirrored=False,
             order=None, gate_exits=RIGHT):
    """Draw one row into cell with its lower left diffusion corner at the origin.

    A mirrored row brings both gate buses out alike, on locali to a metal1 pad past the right end,
    and gives every drain track the same length, so that the two devices carry equal metal. With
    gate_exits = OPPOSITE the lower bus leaves past the left end instead, the upper one's mirror image.
    The first device of order, by default the first the pattern names, takes the upper gate bus
    and the lower drain track.
    """
    check_parameters(pattern, flavour, width, length)
    kind = FLAVOURS[flavour]
    columns, fingers = assign_nets(pattern, drains, gates, source, kind.rail)
    check_tap_reach(width)
    frame = row_frame(pattern, width, length)
    order, top, bottom = bus_nets(pattern, gates, order)
    check_exits(pattern, gate_exits, mirrored, bottom)

    # place the devices
    diff = draw_diffusion_and_gates(cell, kind, frame, pattern, gates, top)

    # connect the poly
    gate_pads = draw_buses(cell, frame, pattern, gates, top, bottom, mirrored, gate_exits)
    pins = {net: ("metal1", metal) for net, metal in gate_pads.items()}
    span = diff.union(gate_pads[top])
    if gate_exits == OPPOSITE:
        span = span.union(gate_pads[bottom])

    # tap the body under the row and its pads, tie the dummies to it, set the gate type
    tap, tap_li, rail = draw_tap(cell, kind, frame, span.x1, span.x2)
    pins[kind.rail] = ("metal1", rail)
    draw_dummy_gates(cell, frame, pattern, tap_li)
    draw_implants(cell, kind, frame)

    # route the sources and drains
    drain_nets = list(dict.fromkeys(drains[letter] for letter in order))
    tracks = route_columns(cell, kind, frame, columns, source, drain_nets, mirrored)
    pins.update((net, ("metal2", track)) for net, track in tracks.items())
    well = draw_well(cell, kind, frame, span.union(tap), tap)

    # add the pins
    if labels:
        for net, (layer, rect) in pins.items():
            cell.label(net, layer, rect)

    return Row(pattern, flavour, width, length, fingers, columns, junctions(fingers, frame), pins, gate_pads, tracks,
               rail, well)


def tie_gate_to_track(cell: Cell, row: Row, net):
    """Join the upper gate bus's pad to the metal2 track of the same net, as in a diode connection."""
    pad = row.gate_pads.get(net)
    track = row.tracks.get(net)
    if pad is None or track is None:
        raise LayoutError(f"net {net} needs both a gate pad and a track in the row to be tied")
    if pad.y1 < 0:
        raise LayoutError(f"net {net} is on the lower gate bus, which has no way up past the row")

    # a via above the pad on the track's level, a metal1 riser from the pad, and the track run out to it
    xc = (pad.x1 + pad.x2) // 2
    y1 = track.y1 + (R.TRACK_HEIGHT - R.VIA1_DRAWN) // 2
    via = Rect(xc - R.VIA1_DRAWN // 2, y1, xc + R.VIA1_DRAWN // 2, y1 + R.VIA1_DRAWN)
    cell.paint("metal1", Rect(pad.x1, pad.y1, pad.x2, via.y2 + R.M1_VIA1_ENCLOSURE_END - R.M1_VIA1_ENCLOSURE))
    cell.paint("via1", via)
    cell.paint("metal2", track.union(via.grow(R.M2_VIA1_ENCLOSURE_END - R.M2_VIA1_ENCLOSURE, 0)))
