"""Symmetry of a pair cell on a mirrored net pair, read back from its GDS.

Both drains must own the same number of diffusion columns with the same area, and both gate buses the
same area of locali and metal1, or the two nets of the pair carry different capacitance.
"""

import argparse
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from rombic.checks.centroid import CentroidError, connect_nets, drawn, inner_point, net_name, read_layout
from rombic.checks.verdict import verdict

GATE_METALS = ("li1", "met1")


class SymmetryError(RuntimeError):
    pass


@dataclass(frozen=True)
class Side:
    """One device's drain net and gate net, with what the layout gives each, areas in um2."""

    drain: str
    gate: str
    columns: int
    drain_area: Fraction
    gate_metal: Fraction


def areas_by_net(netlist, layer, region, dbu):
    """Count and total area of the merged shapes of a region on each labelled net."""
    found = {}
    for polygon in region.merged().each():
        name = net_name(netlist, layer, inner_point(polygon))
        count, area = found.get(name, (0, Fraction(0)))
        found[name] = count + 1, area + Fraction(polygon.area()) * dbu ** 2
    return found


def measure(gds, sides):
    """Both sides of a pair, each given as (drain net, gate net)."""
    try:
        layout, top = read_layout(gds)
    except CentroidError as error:
        raise SymmetryError(str(error)) from None
    netlist, layers = connect_nets(layout, top)
    dbu = Fraction(str(layout.dbu))
    diffusion = areas_by_net(netlist, layers["sd"], drawn(layout, top, "diff") - drawn(layout, top, "poly"), dbu)
    metals = [areas_by_net(netlist, layers[name], drawn(layout, top, name), dbu) for name in GATE_METALS]

    measured = []
    for drain, gate in sides:
        if drain not in diffusion:
            raise SymmetryError(f"{gds}: no diffusion column is on the labelled net {drain}")
        if not any(gate in metal for metal in metals):
            raise SymmetryError(f"{gds}: no locali or metal1 is on the labelled net {gate}")
        columns, area = diffusion[drain]
        metal = sum((found.get(gate, (0, Fraction(0)))[1] for found in metals), Fraction(0))
        measured.append(Side(drain, gate, columns, area, metal))
    return measured


def differences(first, second):
    """What differs between the two sides, one line each."""
    found = []
    if first.columns != second.columns:
        found.append(f"{first.drain} has {first.columns} diffusion columns and {second.drain} has {second.columns}")
    if first.drain_area != second.drain_area:
        found.append(f"{first.drain} has {float(first.drain_area):.4f} um2 of diffusion and {second.drain} has "
                     f"{float(second.drain_area):.4f} um2")
    if first.gate_metal != second.gate_metal:
        found.append(f"the gate bus of {first.gate} has {float(first.gate_metal):.4f} um2 of locali and metal1 and "
                     f"that of {second.gate} has {float(second.gate_metal):.4f} um2")
    return found


def report(name, sides):
    lines = [f"{name}"]
    for side in sides:
        lines.append(f"  {side.drain:<4} {side.columns:3d} columns {float(side.drain_area):9.4f} um2   "
                     f"gate {side.gate:<4} {float(side.gate_metal):9.4f} um2 of locali and metal1")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+", help="cell names, each read from GDS/NAME.gds")
    parser.add_argument("--gds", default="build/gds", help="folder of the written GDS files")
    parser.add_argument("--sides", nargs=4, default=["DA", "GA", "DB", "GB"],
                        metavar=("DRAIN", "GATE", "DRAIN", "GATE"), help="drain and gate net of each device")
    options = parser.parse_args(argv)
    sides = [tuple(options.sides[:2]), tuple(options.sides[2:])]

    failures = []
    for name in options.cells:
        try:
            measured = measure(Path(options.gds) / f"{name}.gds", sides)
        except SymmetryError as error:
            print(name)
            failures.append(f"{name}: {error}")
            continue
        print("\n".join(report(name, measured)))
        failures += [f"{name}: {line}" for line in differences(*measured)]

    return verdict("symmetry", failures, len(options.cells))


if __name__ == "__main__":
    sys.exit(main())
