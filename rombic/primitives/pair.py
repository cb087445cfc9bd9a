"""Differential pair: two devices sharing a source, dummies at both ends of each row, in one row or two."""

from dataclasses import dataclass

from rombic import rules as R
from rombic.primitives.base import Primitive, check_count, label_ports, nanometres
from rombic.primitives.cascode_stack import merge_wells, tie_rails
from rombic.primitives.template import render
from rombic.row import DUMMY, GATE_EXITS, RIGHT, LayoutError, draw_row
from rombic.tcl import Cell, Rect


@dataclass(frozen=True)
class PairParameters:
    """W and L in um per finger, fingers per device in one unit, m units along the row.

    current is the design current of each half in uA, at which the pair bench measures it. unit is
    the repeated finger pattern of a common-centroid pair, and rows = 2 stacks half of its units in
    a second row above the first. gate_exits = "opposite" brings a mirrored row's A gate out past
    the right end and its B gate past the left, where "right" brings both out past the right end.
    """

    flavour: str
    w: float
    l: float
    fingers: int
    current: float
    m: int = 1
    dummies: int = 1
    unit: str = "ABBA"
    rows: int = 1
    gate_exits: str = RIGHT


DRAINS = {"A": "DA", "B": "DB"}
GATES = {"A": "GA", "B": "GB"}

# both rows of a stacked pair put A's gate on the upper bus and its drain on the lower track
ORDER = "AB"

# the risers past the right end of a stacked pair, from the rows outward, each twin on one side of S
RISERS = ("GA", "DA", "S", "DB", "GB")
TWINS = (("DA", "DB"), ("GA", "GB"))


def check_counts(parameters):
    if not isinstance(parameters.fingers, int) or parameters.fingers < 2 or parameters.fingers % 2:
        raise LayoutError(f"fingers = {parameters.fingers}: a pair sharing its source needs an even "
                          f"number of fingers per device, at least 2")
    check_count("m", parameters.m)
    check_count("dummies", parameters.dummies, least=0)
    rows = parameters.rows
    if not isinstance(rows, int) or isinstance(rows, bool) or rows not in (1, 2):
        raise LayoutError(f"rows = {rows!r}: a pair is drawn in one row or in two stacked rows")
    if parameters.gate_exits not in GATE_EXITS:
        raise LayoutError(f"gate_exits = {parameters.gate_exits!r}: a pair's gate buses leave past the right "
                          f"end or at opposite ends, {' or '.join(map(repr, GATE_EXITS))}")


def ports(flavour_rail):
    return ["DA", "DB", "GA", "GB", "S", flavour_rail]


def netlist(name, rows, names, width, length):
    return render("pair.spice.j2", name=name, rows=rows, ports=names, w=f"{width / 1000:g}", l=f"{length / 1000:g}")


def build(name, parameters, unit_pattern, mirrored=False):
    """Cell, netlist text and row of a pair in one row; nothing is written here."""
    check_counts(parameters)
    width = nanometres("W", parameters.w)
    length = nanometres("L", parameters.l)
    core = unit_pattern(parameters.fingers) * parameters.m
    pattern = DUMMY * parameters.dummies + core + DUMMY * parameters.dummies
    cell = Cell(name)
    row = draw_row(cell, pattern, parameters.flavour, width, length,
                   drains=DRAINS, gates=GATES, source="S", mirrored=mirrored, gate_exits=parameters.gate_exits)
    rail = [finger.body for finger in row.fingers][0]
    return Primitive(cell, netlist(name, [row], ports(rail), width, length), [row], ports(rail), row.pins)


def split_units(parameters, unit):
    """Units in each of the two rows; fails where they do not split evenly."""
    count = 2 * parameters.fingers * parameters.m // len(unit)
    if count % 2:
        raise LayoutError(f"rows = 2 needs an even number of {unit} units, half for each row, "
                          f"and the pair has {count}")
    return count // 2


def draw_half(cell, parameters, core):
    pattern = DUMMY * parameters.dummies + core + DUMMY * parameters.dummies
    return draw_row(cell, pattern, parameters.flavour, nanometres("W", parameters.w), nanometres("L", parameters.l),
                    drains=DRAINS, gates=GATES, source="S", labels=False, mirrored=True, order=ORDER)


def place_upper(cell, parameters, core):
    """Draw the upper row apart and set it one metal1 space above the lower row's highest shape."""
    upper_cell = Cell(cell.name)
    upper = draw_half(upper_cell, parameters, core)
    dy = cell.bbox().y2 + R.M1_SPACE - upper_cell.bbox().y1
    cell.place(upper_cell, 0, dy, labels=False)
    return upper.shift(0, dy)


def exit_run(cell, row, net):
    """Metal2 where a net leaves a row: its track, or a via1 in the middle of its gate pad."""
    if net in row.tracks:
        return row.tracks[net]
    pad = row.gate_pads[net]
    xc, yc = (pad.x1 + pad.x2) // 2, (pad.y1 + pad.y2) // 2
    via = Rect(xc - R.VIA1_DRAWN // 2, yc - R.VIA1_DRAWN // 2, xc + R.VIA1_DRAWN // 2, yc + R.VIA1_DRAWN // 2)
    cell.paint("via1", via)
    return via.grow(R.M2_VIA1_ENCLOSURE_END - R.M2_VIA1_ENCLOSURE, (R.TRACK_HEIGHT - R.VIA1_DRAWN) // 2)


def draw_riser(cell, x, runs):
    """A metal1 riser at x from the lower run to the upper one, with a via1 onto each."""
    vias = [Rect(x, run.y1 + (R.TRACK_HEIGHT - R.VIA1_DRAWN) // 2, x + R.VIA1_DRAWN,
                 run.y1 + (R.TRACK_HEIGHT + R.VIA1_DRAWN) // 2) for run in runs]
    for via in vias:
        cell.paint("via1", via)
    end = R.M1_VIA1_ENCLOSURE_END - R.M1_VIA1_ENCLOSURE
    cell.paint("metal1", Rect(x, vias[0].y1 - end, x + R.VIA1_DRAWN, vias[1].y2 + end))


def join_rows(cell, lower, upper):
    """Join each net of the two rows on a metal1 riser past the right end of both, reached on metal2.

    A net leaves both rows at the same level of its row, so every riser is one row pitch long. Each
    drain and gate runs out as far as its twin's riser, so that both nets of a twin carry equal metal.
    """
    first = max(rect.x2 for rect in cell.layers("metal1")) + R.M1_SPACE
    risers = {net: first + index * (R.VIA1_DRAWN + R.M1_SPACE) for index, net in enumerate(RISERS)}
    ends = {net: x + R.VIA1_DRAWN + R.M2_VIA1_ENCLOSURE_END - R.M2_VIA1_ENCLOSURE for net, x in risers.items()}
    for twin in TWINS:
        reach = max(ends[net] for net in twin)
        ends.update((net, reach) for net in twin)

    for net in RISERS:
        runs = [exit_run(cell, row, net) for row in (lower, upper)]
        runs = [cell.paint("metal2", Rect(run.x1, run.y1, ends[net], run.y2)) for run in runs]
        draw_riser(cell, risers[net], runs)


def build_stacked(name, parameters, units):
    """Cell, netlist text and rows of a pair in two stacked rows, with the lower and upper row's unit.

    Nothing is written here. The cell keeps the ports of a one-row pair, labelled on the lower row.
    """
    check_counts(parameters)
    lower_unit, upper_unit = units
    per_row = split_units(parameters, lower_unit)
    cell = Cell(name)

    # place the lower row on the rail, then the upper row above it
    lower = draw_half(cell, parameters, lower_unit * per_row)
    upper = place_upper(cell, parameters, upper_unit * per_row)

    # join the like nets, tie the rails, merge the wells
    join_rows(cell, lower, upper)
    tie_rails(cell, lower, upper)
    merge_wells(cell, lower, upper)

    # add the pins
    names = ports(lower.fingers[0].body)
    label_ports(cell, lower.pins, names)
    text = netlist(name, [lower, upper], names, lower.width, lower.length)
    return Primitive(cell, text, [lower, upper], names, lower.pins)
