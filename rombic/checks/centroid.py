"""Common-centroid check: each matched device's centroid, read back from the written GDS."""

import argparse
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from rombic import primitives
from rombic import rules as R
from rombic.checks.verdict import verdict

# half a contacted poly pitch, in um
LIMIT = Fraction(R.CONTACTED_POLY_PITCH, 2 * 1000)

# the matching kind of a MIM array, whose groups are told apart by their plates' nets
ARRAY = "common_centroid_capacitors"

# an interdigitated pair alternates in runs of two fingers, so its centroids sit one run apart along the row
RUN = 2

# via3 over capm is the MIM contact to the top plate, and joins nothing to the metal3 under it
CUTS = [
    ("poly", "licon1", "li1"),
    ("li1", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3_plain", "met4"),
    ("capm", "mimcc", "met4"),
    ("met4", "via4", "met5"),
]


class CentroidError(RuntimeError):
    pass


class Shape:
    """Centre of a shape from its exact area and first moments, in um."""

    @property
    def x(self):
        return self.moment_x / self.area

    @property
    def y(self):
        return self.moment_y / self.area


@dataclass(frozen=True)
class Gate(Shape):
    """One poly-over-diffusion region, in um, with exact area and first moments.

    diffusions holds the nets of the source and drain regions beside it, "" where unlabelled.
    """

    net: str
    area: Fraction
    moment_x: Fraction
    moment_y: Fraction
    diffusions: tuple = ()


@dataclass(frozen=True)
class Device:
    net: str
    gates: int
    x: Fraction
    y: Fraction


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: no such GDS file")
    if path.stat().st_size == 0:
        raise CentroidError(f"{path}: the GDS file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"{path}: KLayout cannot read it ({str(error).splitlines()[0]})") from error
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CentroidError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def ring_moments(points):
    """Twice the area and six times the first moments of one closed ring (shoelace), taken anticlockwise."""
    area = moment_x = moment_y = 0
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        cross = x1 * y2 - x2 * y1
        area += cross
        moment_x += (x1 + x2) * cross
        moment_y += (y1 + y2) * cross
    if area < 0:
        area, moment_x, moment_y = -area, -moment_x, -moment_y
    return area, moment_x, moment_y


def polygon_moments(polygon, dbu):
    """Area and first moments of a polygon with holes, in um, exactly."""
    rings = [[(point.x, point.y) for point in polygon.each_point_hull()]]
    rings += [[(point.x, point.y) for point in polygon.each_point_hole(hole)] for hole in range(polygon.holes())]
    totals = [0, 0, 0]
    for index, ring in enumerate(rings):
        sign = 1 if index == 0 else -1
        for position, value in enumerate(ring_moments(ring)):
            totals[position] += sign * value
    area, moment_x, moment_y = totals
    return Fraction(area, 2) * dbu ** 2, Fraction(moment_x, 6) * dbu ** 3, Fraction(moment_y, 6) * dbu ** 3


def connect_nets(layout, top):
    """Label every conductor net from the texts on it: poly, the source and drain regions and the MIM
    top plates up through the metals. Returns the netlist and its layers by name.
    """
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in R.GDS_LAYERS.items():
        index = layout.find_layer(number, datatype)
        layers[name] = netlist.make_layer(index, name) if index is not None else netlist.make_layer(name)
    derived = {"sd": layers["diff"] - layers["poly"], "mimcc": layers["via3"] & layers["capm"],
               "via3_plain": layers["via3"] - layers["capm"]}
    for name, layer in derived.items():
        netlist.register(layer, name)
        layers[name] = layer
    for name in sorted({name for cut in CUTS for name in cut} | {"sd"}):
        netlist.connect(layers[name])
    for lower, cut, upper in CUTS + [("sd", "licon1", "li1")]:
        netlist.connect(layers[lower], layers[cut])
        netlist.connect(layers[cut], layers[upper])
    for name, (number, datatype) in R.GDS_LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            netlist.connect(layers[name], netlist.make_text_layer(index, f"{name}_label"))
    netlist.extract_netlist()
    return netlist, layers


def inner_point(polygon):
    """A point inside the polygon: its box centre, or the vertex mean of its first trapezoid."""
    center = polygon.bbox().center()
    if polygon.inside(center):
        return center
    corners = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(sum(point.x for point in corners) // len(corners), sum(point.y for point in corners) // len(corners))


def net_name(netlist, layer, point):
    net = netlist.probe_net(layer, point)
    return (net.name or "") if net is not None else ""


def drawn(layout, top, name):
    index = layout.find_layer(*R.GDS_LAYERS[name])
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def find_gates(layout, top):
    """Every gate of the cell with the labelled net of its poly and of the diffusion on either side."""
    def region(name):
        return drawn(layout, top, name)

    netlist, layers = connect_nets(layout, top)
    poly_layer, sd_layer = layers["poly"], layers["sd"]
    dbu = Fraction(str(layout.dbu))
    source_drain = region("diff") - region("poly")
    gates = []
    for polygon in (region("poly") & region("diff")).merged().each():
        probe = inner_point(polygon)
        name = net_name(netlist, poly_layer, probe)
        where = f"({float(probe.x * dbu):.3f}, {float(probe.y * dbu):.3f}) um"
        if not name:
            raise CentroidError(f"the gate at {where} is on no labelled net")
        if "," in name:
            raise CentroidError(f"the gate at {where} is on one net labelled {name.replace(',', ' and ')}")
        beside = source_drain.interacting(db.Region(polygon))
        diffusions = tuple(sorted(net_name(netlist, sd_layer, inner_point(each)) for each in beside.each()))
        gates.append(Gate(name, *polygon_moments(polygon, dbu), diffusions))
    return gates


def place(gate):
    return f"({float(gate.x):.3f}, {float(gate.y):.3f}) um"


def keys(devices):
    """The net that tells each device apart: its gate net, or its drain net where the two share a gate."""
    if len(devices) != 2:
        raise CentroidError(f"a matched pair needs two devices, the generator names {len(devices)}")
    (gate_a, drain_a), (gate_b, drain_b) = devices
    if gate_a != gate_b:
        return "gate", (gate_a, gate_b)
    if drain_a != drain_b:
        return "drain", (drain_a, drain_b)
    raise CentroidError(f"both devices have gate {gate_a} and drain {drain_a}, so they cannot be told apart")


def owner(gate, drains):
    """Which of the two drains lies beside a gate of the shared gate net; fails where that is unclear."""
    for net in gate.diffusions:
        if not net:
            raise CentroidError(f"the diffusion beside the gate at {place(gate)} is on no labelled net, "
                                f"so its device cannot be told by drain")
        if "," in net:
            raise CentroidError(f"the diffusion beside the gate at {place(gate)} is on one net labelled "
                                f"{net.replace(',', ' and ')}, so its device cannot be told by drain")
    found = [drain for drain in drains if drain in gate.diffusions]
    if len(found) != 1:
        beside = " and ".join(gate.diffusions) or "nothing"
        raise CentroidError(f"the gate at {place(gate)} on {gate.net} has {beside} beside it, so it belongs to "
                            f"{'both' if found else 'neither'} of the drains {drains[0]} and {drains[1]}")
    return found[0]


def centroid(gates, name, missing):
    """Area-weighted centroid of the gates of one device; missing says what was not found."""
    if not gates:
        raise CentroidError(f"{missing}, so its device has no centroid")
    area = sum(gate.area for gate in gates)
    return Device(name, len(gates), sum(gate.moment_x for gate in gates) / area,
                  sum(gate.moment_y for gate in gates) / area)


def matched_devices(gates, devices):
    """Centroids of the two matched devices, each given as (gate net, drain net).

    Devices on two gate nets are told apart by gate. Devices sharing a gate net, as in a mirror,
    are told apart by the drain beside each of their gates.
    """
    by, names = keys(devices)
    if by == "gate":
        return [centroid([gate for gate in gates if gate.net == name], name, f"no gate is on the labelled net {name}")
                for name in names]
    shared = devices[0][0]
    own = {name: [] for name in names}
    for gate in gates:
        if gate.net == shared:
            own[owner(gate, names)].append(gate)
    return [centroid(own[name], name, f"no gate on {shared} has the drain {name} beside it") for name in names]


@dataclass(frozen=True)
class Plate(Shape):
    """One MIM unit's top plate, in um, with the labelled nets of its top and bottom plates."""

    top: str
    bottom: str
    area: Fraction
    moment_x: Fraction
    moment_y: Fraction


def plate_net(netlist, layer, point, plate, where):
    name = net_name(netlist, layer, point)
    if not name:
        raise CentroidError(f"the {plate} plate of the unit at {where} is on no labelled net")
    if "," in name:
        raise CentroidError(f"the {plate} plate of the unit at {where} is on one net labelled "
                            f"{name.replace(',', ' and ')}")
    return name


def find_plates(layout, top):
    """Every capm shape of the cell, with the net of its top plate and of the metal3 under it."""
    netlist, layers = connect_nets(layout, top)
    dbu = Fraction(str(layout.dbu))
    plates = []
    for polygon in drawn(layout, top, "capm").merged().each():
        probe = inner_point(polygon)
        where = f"({float(probe.x * dbu):.3f}, {float(probe.y * dbu):.3f}) um"
        upper = plate_net(netlist, layers["capm"], probe, "top", where)
        lower = plate_net(netlist, layers["met3"], probe, "bottom", where)
        plates.append(Plate(upper, lower, *polygon_moments(polygon, dbu)))
    return plates


def group_centroids(plates, devices):
    """Centroid of each group, given as (top net, bottom net); units with both plates on one net are dummies."""
    if len(devices) < 2:
        raise CentroidError(f"a matched array needs at least two groups, the generator names {len(devices)}")
    members = {device: [] for device in devices}
    for plate in plates:
        if plate.top == plate.bottom:
            continue
        if (plate.top, plate.bottom) not in members:
            raise CentroidError(f"the unit at {place(plate)} joins {plate.top} and {plate.bottom}, "
                                f"which is no group of the cell")
        members[plate.top, plate.bottom].append(plate)
    return [centroid(members[device], device[0], f"no unit joins {device[0]} and {device[1]}")
            for device in devices]


def check_array(name, devices, gds):
    """Report lines and failures for one MIM array: every pair of groups is compared."""
    layout, top = read_layout(gds)
    plates = find_plates(layout, top)
    if not plates:
        raise CentroidError(f"no MIM plate (capm) in {gds}")
    groups = group_centroids(plates, devices)

    lines = [f"{name} (common centroid of {len(groups)} capacitor groups, told apart by plate nets: "
             f"centroids within {float(LIMIT):.3f} um in x and y)"]
    for each in groups:
        lines.append(f"  {each.net:<6} {each.gates:3d} units  x {float(each.x):10.4f} um  y {float(each.y):10.4f} um")
    failures = []
    for index, first in enumerate(groups):
        for second in groups[index + 1:]:
            dx, dy = first.x - second.x, first.y - second.y
            lines.append(f"  {first.net} - {second.net}  dx {float(dx):+.4f} um  dy {float(dy):+.4f} um")
            for axis, difference in (("x", dx), ("y", dy)):
                if abs(difference) > LIMIT:
                    failures.append(f"{name}: the centroids of {first.net} and {second.net} differ by "
                                    f"{float(abs(difference)):.4f} um in {axis}, over the {float(LIMIT):.4f} um limit")
    return lines, failures


def gate_pitch(gates):
    """Smallest distance between neighbouring gate centres along x."""
    columns = sorted({gate.x for gate in gates})
    if len(columns) < 2:
        raise CentroidError("fewer than two gate columns, so the gate pitch cannot be measured")
    return min(right - left for left, right in zip(columns, columns[1:]))


def limits(kind, gates):
    """Largest allowed centroid difference in x and in y, in um."""
    if kind == "common_centroid":
        return LIMIT, LIMIT
    if kind == "interdigitated":
        return RUN * gate_pitch(gates), LIMIT
    raise CentroidError(f"matching kind {kind!r} is neither common_centroid nor interdigitated")


def check_cell(name, kind, devices, gds):
    """Report lines and failures for one cell; a failure names the cell and the axis."""
    by, _ = keys(devices)
    layout, top = read_layout(gds)
    gates = find_gates(layout, top)
    if not gates:
        raise CentroidError(f"no gate (poly over diffusion) in {gds}")
    first, second = matched_devices(gates, devices)
    limit_x, limit_y = limits(kind, gates)

    lines = [f"{name} ({kind.replace('_', ' ')}, told apart by {by}: centroids within {float(limit_x):.3f} um "
             f"in x and {float(limit_y):.3f} um in y)"]
    for each in (first, second):
        lines.append(f"  {each.net:<6} {each.gates:3d} gates  x {float(each.x):10.4f} um  y {float(each.y):10.4f} um")
    dx, dy = first.x - second.x, first.y - second.y
    lines.append(f"  {first.net} - {second.net}  dx {float(dx):+.4f} um  dy {float(dy):+.4f} um")

    failures = []
    for axis, difference, limit in (("x", dx, limit_x), ("y", dy, limit_y)):
        if abs(difference) > limit:
            failures.append(f"{name}: the centroids of {first.net} and {second.net} differ by "
                            f"{float(abs(difference)):.4f} um in {axis}, over the {float(limit):.4f} um limit")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell whose generator names a matching)")
    parser.add_argument("--gds", default="build/gds", help="folder of the written GDS files")
    options = parser.parse_args(argv)

    matched = primitives.matched()
    names = options.cells or list(matched)
    if not names:
        print("centroid check FAILED: no generator names a matched cell", file=sys.stderr)
        return 1
    unknown = [name for name in names if name not in matched]
    if unknown:
        print(f"centroid check FAILED: no matching is named for {' '.join(unknown)}", file=sys.stderr)
        return 1

    failures = []
    for name in names:
        kind, devices = matched[name]
        gds = Path(options.gds) / f"{name}.gds"
        try:
            if kind == ARRAY:
                lines, failed = check_array(name, devices, gds)
            else:
                lines, failed = check_cell(name, kind, devices, gds)
        except CentroidError as error:
            lines, failed = [name], [f"{name}: {error}"]
        print("\n".join(lines))
        failures += failed

    return verdict("centroid", failures, len(names))


if __name__ == "__main__":
    sys.exit(main())
