"""MIM capacitor array: cap_mim_m3_1 units in groups of columns, mirror-symmetric, inside a ring of dummy units."""

from dataclasses import dataclass

from rombic import rules as R
from rombic.primitives.base import Primitive, check_count, label_ports, nanometres
from rombic.primitives.template import render
from rombic.row import LayoutError
from rombic.tcl import Cell, Rect

MATCHING = "common_centroid_capacitors"

MODEL = "sky130_fd_pr__cap_mim_m3_1"
DUMMY_NET = "VSS"

# Units sit one gap apart both ways. The gap keeps every capm clear of its neighbours' bottom plates.
GAP = max(R.CAPM_M3_SPACE, R.CAPM_PLATE_SPACE + R.M3_CAPM_ENCLOSURE) + R.M3_CAPM_ENCLOSURE

# metal4 over a unit reaches just past its contact, as in the kit's own units
STRAP_INSET = R.MIM_CONTACT_INSET - (R.M4_VIA3_ENCLOSURE - R.M3_VIA3_ENCLOSURE)

# a row of via3 beside a capm, and how far past the capm its metals reach
TIE_REACH = R.CAPM_VIA3_SPACE + R.VIA3_DRAWN + (R.M3_VIA3_ENCLOSURE_ADJACENT - R.M3_VIA3_ENCLOSURE)
VIA_MARGIN = 100

BUS_WIDTH = 1000
BUS_SPACE = R.WIDE_METAL_SPACE


@dataclass(frozen=True)
class ArrayParameters:
    """unit is the side of one square unit in um. columns gives the group of each column of rows units,
    left to right, and must read the same both ways. The ring of dummy units is added around it. A lone
    group, such as columns = "A", is one capacitor in its ring.
    """

    unit: float
    rows: int
    columns: str


PARAMETER_SETS = {
    # the integrator, both sides: Cs+ (A) and Cs- (B) of 4 units, Ci+ (C) and Ci- (D) of 8, 125 fF each
    "mim_array_1": ArrayParameters(unit=7.75, rows=2, columns="CADCBDDBCDAC"),
    "mim_array_2": ArrayParameters(unit=5.0, rows=2, columns="BAB"),
    "mim_array_3": ArrayParameters(unit=3.0, rows=1, columns="CBCACBC"),
}


@dataclass(frozen=True)
class Unit:
    """One drawn unit: its top and bottom plate nets and its capm."""

    column: int
    row: int
    top: str
    bottom: str
    plate: Rect

    @property
    def dummy(self):
        return self.top == self.bottom


def groups(columns):
    return sorted(set(columns))


def top_net(group):
    return f"T{group}"


def bottom_net(group):
    return f"B{group}"


def ports(columns):
    names = []
    for group in groups(columns):
        names += [top_net(group), bottom_net(group)]
    return names + [DUMMY_NET]


def matched_nets(parameters):
    return tuple((top_net(group), bottom_net(group)) for group in groups(parameters.columns))


def unit_counts(parameters):
    return {group: parameters.columns.count(group) * parameters.rows for group in groups(parameters.columns)}


def check(parameters):
    check_count("rows", parameters.rows)
    side = nanometres("unit", parameters.unit)
    if not R.CAPM_WIDTH <= side <= R.CAPM_SIDE_MAX:
        raise LayoutError(f"unit = {parameters.unit} um is outside {R.CAPM_WIDTH / 1000} to "
                          f"{R.CAPM_SIDE_MAX / 1000} um (capm.1 and the kit's largest unit)")
    columns = parameters.columns
    if not isinstance(columns, str) or not columns or not all("A" <= letter <= "Z" for letter in columns):
        raise LayoutError(f"columns = {columns!r}: give one capital letter per column, naming its group")
    if columns != columns[::-1]:
        raise LayoutError(f"columns = {columns!r} does not read the same both ways, so the groups "
                          f"would not share one centroid")
    return side


def lay_out_units(columns, rows, side):
    """Every unit with its nets: a dummy column each side, and a dummy unit above and below each column.

    A column's lower dummy is shorted to the column's bottom plate and its upper dummy to the top
    plate, because the top plates leave upward and the bottom plates downward through them.
    """
    pitch = side + GAP
    units = []
    for column, letter in enumerate([None, *columns, None]):
        for row in range(rows + 2):
            if letter is None:
                top = bottom = DUMMY_NET
            elif row == 0:
                top = bottom = bottom_net(letter)
            elif row == rows + 1:
                top = bottom = top_net(letter)
            else:
                top, bottom = top_net(letter), bottom_net(letter)
            plate = Rect(column * pitch, row * pitch, column * pitch + side, row * pitch + side)
            units.append(Unit(column, row, top, bottom, plate))
    return units


def column_units(units, column):
    return sorted((unit for unit in units if unit.column == column), key=lambda unit: unit.row)


def via_row(cell, x1, x2, y1):
    """A row of via3 one drawn via high, cut by Magic into as many as fit."""
    cell.paint("via3", Rect(x1, y1, x2, y1 + R.VIA3_DRAWN))


def bus_levels(lowest, highest, count):
    """Lower and upper edges of the top buses above the highest units, and of the bottom buses and
    then the dummy bus below the lowest.
    """
    step = BUS_WIDTH + BUS_SPACE
    tops = [(y1, y1 + BUS_WIDTH) for y1 in (highest.y2 + GAP + index * step for index in range(count))]
    bottoms = [(y2 - BUS_WIDTH, y2) for y2 in (lowest.y1 - GAP - index * step for index in range(count + 1))]
    return tops, bottoms


def draw_plates(cell, units):
    """capm and its contact for every unit."""
    for unit in units:
        cell.paint("mimcap", unit.plate)
    for unit in units:
        cell.paint("mimcc", unit.plate.grow(-R.MIM_CONTACT_INSET))


def draw_group_column(cell, stack, top_bus, bottom_bus):
    """Bottom plate strip down to its bus, top strap up to its bus, and the end dummies tied on."""
    lower, active, upper = stack[0].plate, [unit.plate for unit in stack[1:-1]], stack[-1].plate
    edge = lower.grow(R.M3_CAPM_ENCLOSURE)

    # bottom plates: one strip under the lower dummy and the active units, down to the bottom bus
    strip = cell.paint("metal3", Rect(edge.x1, bottom_bus.y1, edge.x2, active[-1].y2 + R.M3_CAPM_ENCLOSURE))
    patch = cell.paint("metal4", Rect(lower.x1 + STRAP_INSET, lower.y1 - TIE_REACH,
                                      lower.x2 - STRAP_INSET, lower.y2 - STRAP_INSET))
    via_row(cell, patch.x1 + VIA_MARGIN, patch.x2 - VIA_MARGIN, lower.y1 - R.CAPM_VIA3_SPACE - R.VIA3_DRAWN)

    # top plates: the upper dummy on an island of its own, one strap over all, up to the top bus
    cell.paint("metal3", Rect(edge.x1, upper.y1 - R.M3_CAPM_ENCLOSURE, edge.x2, upper.y2 + TIE_REACH))
    strap = cell.paint("metal4", Rect(patch.x1, active[0].y1 + STRAP_INSET, patch.x2, top_bus.y2))
    via_row(cell, strap.x1 + VIA_MARGIN, strap.x2 - VIA_MARGIN, upper.y2 + R.CAPM_VIA3_SPACE)

    # a via on each bus
    cell.paint("via3", Rect(strap.x1, top_bus.y1, strap.x2, top_bus.y2).grow(-VIA_MARGIN))
    cell.paint("via3", Rect(strip.x1, bottom_bus.y1, strip.x2, bottom_bus.y2).grow(-VIA_MARGIN))


def draw_dummy_column(cell, stack, bus):
    """Both plates of every unit in an outer column on the dummy bus."""
    lowest, highest = stack[0].plate, stack[-1].plate
    edge = lowest.grow(R.M3_CAPM_ENCLOSURE)
    strip = cell.paint("metal3", Rect(edge.x1, bus.y1, edge.x2, highest.y2 + R.M3_CAPM_ENCLOSURE))
    cell.paint("metal4", Rect(lowest.x1 + STRAP_INSET, bus.y1, lowest.x2 - STRAP_INSET, highest.y2 - STRAP_INSET))
    cell.paint("via3", Rect(strip.x1, bus.y1, strip.x2, bus.y2).grow(-VIA_MARGIN))


def draw_buses(cell, units, columns, tops, bottoms):
    """One metal3 bus per group for the top plates, one metal4 bus per group and the dummy bus for the bottom plates.

    Returns each bus by net. Every bus spans exactly the columns it joins.
    """
    buses = {}
    for index, group in enumerate(groups(columns)):
        members = [column + 1 for column, letter in enumerate(columns) if letter == group]
        x1 = column_units(units, members[0])[0].plate.x1 - R.M3_CAPM_ENCLOSURE
        x2 = column_units(units, members[-1])[0].plate.x2 + R.M3_CAPM_ENCLOSURE
        buses[top_net(group)] = ("metal3", cell.paint("metal3", Rect(x1, tops[index][0], x2, tops[index][1])))
        buses[bottom_net(group)] = ("metal4", cell.paint("metal4", Rect(x1, bottoms[index][0], x2, bottoms[index][1])))
    outer = [column_units(units, column)[0].plate for column in (0, len(columns) + 1)]
    dummy = Rect(outer[0].x1 - R.M3_CAPM_ENCLOSURE, bottoms[-1][0], outer[1].x2 + R.M3_CAPM_ENCLOSURE, bottoms[-1][1])
    buses[DUMMY_NET] = ("metal4", cell.paint("metal4", dummy))
    return buses


def build(name, parameters):
    """Cell, netlist text and units of one array; nothing is written here."""
    side = check(parameters)
    columns = parameters.columns
    cell = Cell(name)

    # place the units and buses
    units = lay_out_units(columns, parameters.rows, side)
    tops, bottoms = bus_levels(units[0].plate, units[-1].plate, len(groups(columns)))
    buses = draw_buses(cell, units, columns, tops, bottoms)
    draw_plates(cell, units)

    # join each column to its group's buses, and the dummy columns to the dummy bus
    for column, letter in enumerate(columns, start=1):
        draw_group_column(cell, column_units(units, column), buses[top_net(letter)][1],
                          buses[bottom_net(letter)][1])
    for column in (0, len(columns) + 1):
        draw_dummy_column(cell, column_units(units, column), buses[DUMMY_NET][1])

    # add the pins
    names = ports(columns)
    label_ports(cell, buses, names)

    netlist = render("mim_array.spice.j2", name=name, units=units, ports=names, model=MODEL,
                     side=side, columns=columns, rows=parameters.rows)
    return Primitive(cell, netlist, [], names, buses)
