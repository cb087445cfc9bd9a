"""Common-centroid check: each matched device's centroid, read back from the written GDS."""

import argparse
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from rombic import primitives
from rombic import rules as R

# half a contacted poly pitch, in um
LIMIT = Fraction(R.CONTACTED_POLY_PITCH, 2 * 1000)

# an interdigitated pair alternates in runs of two fingers, so its centroids sit one run apart along the row
RUN = 2

CUTS = [
    ("poly", "licon1", "li1"),
    ("li1", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3", "met4"),
    ("met4", "via4", "met5"),
]


class CentroidError(RuntimeError):
    pass


@dataclass(frozen=True)
class Gate:
    """One poly-over-diffusion region, in um, with exact area and first moments."""

    net: str
    area: Fraction
    moment_x: Fraction
    moment_y: Fraction

    @property
    def x(self):
        return self.moment_x / self.area

    @property
    def y(self):
        return self.moment_y / self.area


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
    """Label every conductor net from the texts on it: poly up through the metals."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in R.GDS_LAYERS.items():
        index = layout.find_layer(number, datatype)
        layers[name] = netlist.make_layer(index, name) if index is not None else netlist.make_layer(name)
    for name in sorted({name for cut in CUTS for name in cut}):
        netlist.connect(layers[name])
    for lower, cut, upper in CUTS:
        netlist.connect(layers[lower], layers[cut])
        netlist.connect(layers[cut], layers[upper])
    for name, (number, datatype) in R.GDS_LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            netlist.connect(layers[name], netlist.make_text_layer(index, f"{name}_label"))
    netlist.extract_netlist()
    return netlist, layers["poly"]


def inner_point(polygon):
    """A point inside the polygon: its box centre, or the vertex mean of its first trapezoid."""
    center = polygon.bbox().center()
    if polygon.inside(center):
        return center
    corners = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(sum(point.x for point in corners) // len(corners), sum(point.y for point in corners) // len(corners))


def find_gates(layout, top):
    """Every gate of the cell with the labelled net of its poly."""
    def region(name):
        index = layout.find_layer(*R.GDS_LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    netlist, poly_layer = connect_nets(layout, top)
    dbu = Fraction(str(layout.dbu))
    gates = []
    for polygon in (region("poly") & region("diff")).merged().each():
        probe = inner_point(polygon)
        net = netlist.probe_net(poly_layer, probe)
        name = net.name if net is not None else ""
        where = f"({float(probe.x * dbu):.3f}, {float(probe.y * dbu):.3f}) um"
        if not name:
            raise CentroidError(f"the gate at {where} is on no labelled net")
        if "," in name:
            raise CentroidError(f"the gate at {where} is on one net labelled {name.replace(',', ' and ')}")
        gates.append(Gate(name, *polygon_moments(polygon, dbu)))
    return gates


def device(gates, net):
    """Area-weighted centroid of every gate on one net."""
    own = [gate for gate in gates if gate.net == net]
    if not own:
        raise CentroidError(f"no gate is on the labelled net {net}, so its device has no centroid")
    area = sum(gate.area for gate in own)
    return Device(net, len(own), sum(gate.moment_x for gate in own) / area, sum(gate.moment_y for gate in own) / area)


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


def check_cell(name, kind, nets, gds):
    """Report lines and failures for one cell; a failure names the cell and the axis."""
    if len(nets) != 2:
        raise CentroidError(f"a matched pair needs two devices, the generator names {len(nets)}")
    layout, top = read_layout(gds)
    gates = find_gates(layout, top)
    if not gates:
        raise CentroidError(f"no gate (poly over diffusion) in {gds}")
    first, second = (device(gates, net) for net in nets)
    limit_x, limit_y = limits(kind, gates)

    lines = [f"{name} ({kind.replace('_', ' ')}: centroids within {float(limit_x):.3f} um in x "
             f"and {float(limit_y):.3f} um in y)"]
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
        kind, nets = matched[name]
        try:
            lines, failed = check_cell(name, kind, nets, Path(options.gds) / f"{name}.gds")
        except CentroidError as error:
            lines, failed = [name], [f"{name}: {error}"]
        print("\n".join(lines))
        failures += failed

    if failures:
        print(f"centroid check FAILED on {len(failures)} item(s):", file=sys.stderr)
        for failure in failures:
            print(f"  {failure}", file=sys.stderr)
        return 1
    print(f"centroid check passed: {len(names)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
