"""Lookup in the gm/Id tables: interpolated operating points, and a device's width and VGS from its current and gm/Id."""

import argparse
import sys
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from rombic.sizing.sweeps import FLAVOURS, LUT, PER_WIDTH, QUANTITIES, corners, table_path


EXPONENTIAL = ("id", "gm", "gds", "gmb")


class TableError(RuntimeError):
    pass


class OutOfTable(ValueError):
    pass


@dataclass(frozen=True)
class Operating:
    """A sized device: width in um, currents in A, conductances in S, capacitances in F."""

    width: float
    vgs: float
    id: float
    gm: float
    gds: float
    gmb: float
    vth: float
    vdsat: float
    cgg: float
    cgd: float
    cdd: float

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def intrinsic_gain(self):
        return self.gm / self.gds


class Table:
    """One flavour at one corner; every lookup stays inside the swept grid."""

    def __init__(self, flavour, corner, lengths, vsb, vgs, vds, data):
        self.flavour = flavour
        self.corner = corner
        self.lengths = np.asarray(lengths, dtype=float)
        self.vsb = np.asarray(vsb, dtype=float)
        self.vgs = np.asarray(vgs, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        shape = (len(self.lengths), len(self.vsb), len(self.vgs), len(self.vds))
        for quantity in QUANTITIES:
            if quantity not in data:
                raise TableError(f"the {flavour} table at {corner} has no {quantity}")
            if data[quantity].shape != shape:
                raise TableError(f"the {flavour} table at {corner} holds {quantity} of shape {data[quantity].shape}, "
                                 f"not {shape}")
            if not np.all(np.isfinite(data[quantity])):
                raise TableError(f"the {flavour} table at {corner} holds a {quantity} that is not a number")
        axes = (np.log(self.lengths), self.vsb, self.vgs, self.vds)
        self._interpolators = {
            quantity: RegularGridInterpolator(axes, np.asarray(data[quantity], dtype=float), method="linear")
            for quantity in QUANTITIES
        }

    @classmethod
    def load(cls, flavour, corner, folder=LUT):
        if flavour not in FLAVOURS:
            raise TableError(f"no table is swept for {flavour}; the flavours are {', '.join(FLAVOURS)}")
        path = table_path(folder, flavour, corner)
        if not path.is_file():
            present = sorted(found.stem for found in path.parent.glob("*.npz"))
            raise TableError(f"no {flavour} table at {corner} in {folder} (present: {', '.join(present) or 'none'}); "
                             "run 'make lut'")
        try:
            with np.load(path, allow_pickle=False) as stored:
                content = {key: stored[key] for key in stored.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"cannot read {path}: {error}") from None
        for key in ("lengths", "vsb", "vgs", "vds"):
            if key not in content:
                raise TableError(f"{path} has no {key} axis")
        return cls(flavour, corner, content["lengths"], content["vsb"], content["vgs"], content["vds"], content)

    # range checks

    def _inside(self, name, value, grid, unit):
        low, high = float(grid[0]), float(grid[-1])
        if not (low <= value <= high):
            raise OutOfTable(f"{name} = {value:g} {unit} is outside the {self.flavour} table at {self.corner}, "
                             f"which covers {low:g} to {high:g} {unit}")

    def _coordinates(self, length, vsb, vds, vgs=None):
        self._inside("L", length, self.lengths, "um")
        self._inside("VSB", vsb, self.vsb, "V")
        self._inside("VDS", vds, self.vds, "V")
        if vgs is not None:
            self._inside("VGS", vgs, self.vgs, "V")

    # lookups

    def value(self, quantity, length, vgs, vds, vsb=0.0):
        """One quantity at one bias; per um of width for currents, conductances and capacitances."""
        if quantity not in self._interpolators:
            raise TableError(f"the tables hold no {quantity}")
        self._coordinates(length, vsb, vds, vgs)
        upper = min(max(int(np.searchsorted(self.vgs, vgs)), 1), len(self.vgs) - 1)
        below, above = self.vgs[upper - 1], self.vgs[upper]
        low, high = self._interpolators[quantity]([(np.log(length), vsb, below, vds), (np.log(length), vsb, above, vds)])
        fraction = (vgs - below) / (above - below)

        # currents and conductances grow near exponentially with VGS in weak inversion
        if quantity in EXPONENTIAL and low > 0 and high > 0:
            return float(low * (high / low) ** fraction)
        return float(low + (high - low) * fraction)

    def curve(self, quantity, length, vds, vsb=0.0):
        """A quantity along the VGS grid at one L, VDS and VSB."""
        self._coordinates(length, vsb, vds)
        points = [(np.log(length), vsb, vgs, vds) for vgs in self.vgs]
        return self._interpolators[quantity](points)

    def vgs_for_density(self, density, length, vds, vsb=0.0):
        """VGS that carries density (A per um of width)."""
        current = self.curve("id", length, vds, vsb)
        if not np.all(np.diff(current) > 0):
            raise OutOfTable(f"the {self.flavour} current does not rise with VGS at L = {length:g} um, "
                             f"VDS = {vds:g} V, so no VGS can be read for a current density")
        if not (current[0] <= density <= current[-1]):
            raise OutOfTable(f"current density = {density * 1e6:g} uA/um is outside the {self.flavour} table at "
                             f"{self.corner}, which covers {current[0] * 1e6:.3g} to {current[-1] * 1e6:.3g} uA/um "
                             f"at L = {length:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        # the current is near exponential in weak inversion, so interpolate its logarithm
        return float(np.interp(np.log(density), np.log(current), self.vgs))

    def vgs_for_gm_id(self, gm_id, length, vds, vsb=0.0):
        """VGS on the falling side of the gm/Id curve, from its peak in weak inversion to the top of the grid."""
        current = self.curve("id", length, vds, vsb)
        if not np.all(current > 0):
            raise OutOfTable(f"the {self.flavour} table carries no current at VDS = {vds:g} V, so gm/Id is undefined")
        ratio = self.curve("gm", length, vds, vsb) / current
        vgs, falling = falling_branch(self.vgs, ratio)
        if not (falling[-1] <= gm_id <= falling[0]):
            raise OutOfTable(f"gm/Id = {gm_id:g} 1/V is outside the {self.flavour} table at {self.corner}, which "
                             f"covers {falling[-1]:.3g} to {falling[0]:.3g} 1/V at L = {length:g} um, "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V")
        return float(np.interp(gm_id, falling[::-1], vgs[::-1]))

    def operating(self, width, length, vgs, vds, vsb=0.0):
        figures = {quantity: self.value(quantity, length, vgs, vds, vsb) for quantity in QUANTITIES}
        for quantity in PER_WIDTH:
            figures[quantity] *= width
        return Operating(width=width, vgs=vgs, **figures)

    def size(self, current, gm_id, length, vds, vsb=0.0):
        """Width and VGS of a device that carries current (A) at the given gm/Id (1/V)."""
        if current <= 0:
            raise OutOfTable(f"current = {current:g} A must be positive")
        vgs = self.vgs_for_gm_id(gm_id, length, vds, vsb)
        density = self.value("id", length, vgs, vds, vsb)
        return self.operating(current / density, length, vgs, vds, vsb)


def falling_branch(vgs, ratio):
    """The part of a gm/Id curve from its greatest value on; it must fall all the way."""
    peak = int(np.argmax(ratio))
    vgs, falling = np.asarray(vgs)[peak:], np.asarray(ratio)[peak:]
    if len(falling) < 2:
        raise OutOfTable("gm/Id peaks at the top of the VGS grid, so the table has no strong-inversion side")
    if not np.all(np.diff(falling) < 0):
        raise OutOfTable("gm/Id does not fall steadily above its peak, so it cannot be inverted")
    return vgs, falling


def highest(figures):
    """The corner with the greatest figure, from a mapping of corner to figure."""
    if not figures:
        raise TableError("no figures to compare")
    corner = max(figures, key=lambda name: figures[name])
    return corner, figures[corner]


# report

REPORT_LENGTH = 1.0
REPORT_VDS = 0.3
REPORT_DENSITIES = (0.5e-6, 2e-6)


def report_rows(folder=LUT, length=REPORT_LENGTH, vds=REPORT_VDS):
    """Per flavour: VGS, gm/Id and gm/gds at 0.5 uA/um at tt_room and at the cold corner with the highest VGS."""
    chosen = corners()
    cold = [corner.name for corner in chosen if corner.temp == min(item.temp for item in chosen)]
    rows = []
    for flavour in FLAVOURS:
        def figures(corner, density):
            table = Table.load(flavour, corner, folder)
            vgs = table.vgs_for_density(density, length, vds)
            gm, gds, current = (table.value(name, length, vgs, vds) for name in ("gm", "gds", "id"))
            return vgs, gm / current, gm / gds

        typical = figures("tt_room", REPORT_DENSITIES[0])
        at_cold = {corner: figures(corner, REPORT_DENSITIES[0]) for corner in cold}
        worst, _ = highest({corner: found[0] for corner, found in at_cold.items()})
        rows.append((flavour, typical, worst, at_cold[worst], figures("ss_cold", REPORT_DENSITIES[1])))
    return rows


def report(folder=LUT):
    lines = [f"gm/Id tables at L = {REPORT_LENGTH:g} um, VDS = {REPORT_VDS:g} V, VSB = 0 (magnitudes)",
             "flavour         | 0.5 uA/um tt_room: VGS, gm/Id, gm/gds | 0.5 uA/um worst cold corner: VGS, gm/Id, "
             "gm/gds | 2 uA/um ss_cold: VGS"]
    for flavour, typical, worst, at_worst, strong in report_rows(folder):
        lines.append(f"{flavour:15s} | {typical[0]:.3f} V, {typical[1]:.1f} /V, {typical[2]:.0f} | "
                     f"{worst}: {at_worst[0]:.3f} V, {at_worst[1]:.1f} /V, {at_worst[2]:.0f} | {strong[0]:.3f} V")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lut", default=str(LUT))
    options = parser.parse_args(argv)
    try:
        print(report(Path(options.lut)))
    except (TableError, OutOfTable) as error:
        print(f"lookup failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
