"""Operating-point sweeps of the kit's 1.8 V transistors, written as gm/Id tables under build/lut/."""

import argparse
import json
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from rombic import kit, ngspice

LUT = Path("build/lut")
SPECIFICATION = Path("signoff/ota.limits.toml")

# finger width of every swept device, in um; fingers from 7 um up share its model bins
WIDTH = 10.0

# the kit's schematic default for a single finger: 0.29 um of diffusion on each side
DIFFUSION = 0.29

VGS = np.round(np.arange(73) * 0.025, 6)
VDS = np.round(np.arange(37) * 0.05, 6)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgd", "cdd")
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd")

# what ngspice reports for each device at each point
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgd", "cdd", "capbd", "cgso", "cgdo")

TIMEOUT = 600


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Flavour:
    name: str
    polarity: int
    lengths: tuple

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


FLAVOURS = {
    flavour.name: flavour
    for flavour in (
        Flavour("nfet_01v8", 1, LENGTHS),
        Flavour("nfet_01v8_lvt", 1, LENGTHS),
        Flavour("pfet_01v8", -1, LENGTHS),
        Flavour("pfet_01v8_lvt", -1, tuple(length for length in LENGTHS if length >= 0.35)),
    )
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


def corners(specification=SPECIFICATION):
    """The corners of the locked specification; only process and temperature matter here."""
    try:
        data = tomllib.loads(Path(specification).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"cannot read the corners from {specification}: {error}") from None
    found = [Corner(entry["name"], entry["process"], float(entry["temp"])) for entry in data.get("corner", [])]
    if not found:
        raise SweepError(f"{specification} lists no corners")
    return found


def instance(flavour, length_index, bias_index):
    """Named by L and VSB in nm and mV, so a table cannot be read back against another grid."""
    length = round(flavour.lengths[length_index] * 1000)
    return f"x{flavour.name}_l{length}_b{round(VSB[bias_index] * 1000)}"


def vector(flavour, length_index, bias_index, quantity):
    return f"@m.{instance(flavour, length_index, bias_index)}.m{flavour.model}[{quantity}]"


# deck

def deck(corner, flavours):
    """One deck sweeps every flavour at one corner: VGS outer, VDS inner, one device per L and VSB."""
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    lines = [
        f"* operating-point sweep at {corner.name}",
        f".lib {ngspice.model_library()} {corner.process}",
        f".temp {corner.temp}",
        "VG g 0 0",
        "VD d 0 0",
        "EGP gp 0 g 0 -1",
        "EDP dp 0 d 0 -1",
    ]
    for index, vsb in enumerate(VSB):
        lines.append(f"VBN{index} bn{index} 0 {-vsb}")
        lines.append(f"VBP{index} bp{index} 0 {vsb}")

    saves = ["v(g)", "v(d)"]
    for flavour in flavours:
        gate, drain, body = ("g", "d", "bn") if flavour.polarity > 0 else ("gp", "dp", "bp")
        for length_index, length in enumerate(flavour.lengths):
            for bias_index in range(len(VSB)):
                lines.append(
                    f"{instance(flavour, length_index, bias_index)} {drain} {gate} 0 {body}{bias_index} {flavour.model}"
                    f" w={WIDTH} l={length} ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")
                saves += [vector(flavour, length_index, bias_index, quantity) for quantity in SAVED]

    for start in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[start:start + 8]))
    lines.append(f".dc VD {VDS[0]} {VDS[-1]} {VDS[1] - VDS[0]:.6g} VG {VGS[0]} {VGS[-1]} {VGS[1] - VGS[0]:.6g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# run

def simulate(deck_text, run_dir, timeout=TIMEOUT):
    """Runs one deck in batch through spicelib and returns the raw file."""
    if not NGspiceSimulator.is_available():
        raise SweepError("ngspice is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / "sweep.sp"
    netlist.write_text(deck_text)

    # The kit's own set-up (BSIM compatibility, no model check while loading), and one thread:
    # ngspice starts two OpenMP threads unless told, whatever OMP_NUM_THREADS says, and their
    # spinning slowed two runs sharing two cores by ten times or more.
    (run_dir / ".spiceinit").write_text(ngspice.SPICEINIT)
    NGspiceSimulator.set_compatibility_mode("hsa")

    try:
        code = NGspiceSimulator.run(netlist.name, timeout=timeout, cwd=run_dir, exe_log=True)
    except subprocess.TimeoutExpired:
        raise SweepError(f"ngspice did not finish within {timeout} s in {run_dir}") from None

    log = "".join(path.read_text(errors="replace") for path in (run_dir / "sweep.log", run_dir / "sweep.exe.log")
                  if path.is_file())
    errors = ngspice.error_lines(log)
    if code != 0 or errors:
        raise SweepError(f"ngspice failed in {run_dir}: " + "; ".join(errors[:5] or [f"exit {code}"]))
    raw = run_dir / "sweep.raw"
    if not raw.is_file():
        raise SweepError(f"ngspice wrote no raw file in {run_dir}")
    return raw


# read back

def read_raw(raw, flavours):
    """Each flavour's quantities as arrays [L, VSB, VGS, VDS], in magnitudes and per um of width."""
    try:
        data = RawRead(str(raw), traces_to_read="*", dialect="ngspice", verbose=False)
        traces = {_bare(name): name for name in data.get_trace_names()}
    except Exception as error:
        raise SweepError(f"cannot read {raw}: {error}") from None

    def wave(name):
        key = _bare(name)
        if key not in traces:
            raise SweepError(f"{raw} has no vector {name}")
        try:
            values = np.asarray(data.get_trace(traces[key]).get_wave(0), dtype=float)
        except Exception as error:
            raise SweepError(f"cannot read {name} from {raw}: {error}") from None
        if values.shape != (len(VGS) * len(VDS),):
            raise SweepError(f"{name} in {raw} has {values.size} points, not {len(VGS) * len(VDS)}")
        if not np.all(np.isfinite(values)):
            raise SweepError(f"{name} in {raw} holds a value that is not a number")
        return values.reshape(len(VGS), len(VDS))

    gate, drain = wave("v(g)"), wave("v(d)")
    if not (np.allclose(gate, VGS[:, None], atol=1e-9) and np.allclose(drain, VDS[None, :], atol=1e-9)):
        raise SweepError(f"the sweep in {raw} does not follow the VGS and VDS grid")

    tables = {}
    for flavour in flavours:
        shape = (len(flavour.lengths), len(VSB), len(VGS), len(VDS))
        table = {quantity: np.empty(shape) for quantity in QUANTITIES}
        for length_index in range(len(flavour.lengths)):
            for bias_index in range(len(VSB)):
                saved = {quantity: wave(vector(flavour, length_index, bias_index, quantity)) for quantity in SAVED}
                for quantity, values in _quantities(saved).items():
                    table[quantity][length_index, bias_index] = values
        for quantity in PER_WIDTH:
            table[quantity] /= WIDTH
        _check_polarity(table, flavour, raw)
        tables[flavour.name] = table
    return tables


def _bare(name):
    name = name.lower()
    if name[:2] in ("i(", "v(") and name.endswith(")") and name[2:3] == "@":
        return name[2:-1]
    return name


def _quantities(saved):
    """The capacitances with their overlap and junction parts added.

    The model reports id, vth and vdsat of either polarity as magnitudes already.
    """
    return {
        "id": saved["id"],
        "gm": saved["gm"],
        "gds": saved["gds"],
        "gmb": saved["gmbs"],
        "vth": saved["vth"],
        "vdsat": saved["vdsat"],
        "cgg": saved["cgg"] + saved["cgso"] + saved["cgdo"],
        "cgd": saved["cgdo"] - saved["cgd"],
        "cdd": saved["cdd"] + saved["capbd"] + saved["cgdo"],
    }


def _check_polarity(table, flavour, raw):
    # fully on at the top of the grid: a swapped terminal or sign shows here
    for quantity in ("id", "gm", "cgg", "cdd"):
        top = table[quantity][:, :, -1, -1]
        if not np.all(top > 0):
            raise SweepError(f"{flavour.name} in {raw}: {quantity} is not positive with the device fully on")


# tables

def table_path(folder, flavour, corner):
    return Path(folder) / flavour / f"{corner}.npz"


def write_tables(tables, corner, folder):
    for name, table in tables.items():
        path = table_path(folder, name, corner.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        np.savez(path, lengths=np.array(FLAVOURS[name].lengths), vsb=np.array(VSB), vgs=VGS, vds=VDS,
                 width=WIDTH, process=corner.process, temp=corner.temp,
                 **{quantity: values.astype(np.float32) for quantity, values in table.items()})


def sweep_corner(corner, folder=LUT, flavours=tuple(FLAVOURS.values()), keep_raw=False):
    run_dir = Path(folder) / "run" / corner.name
    raw = simulate(deck(corner, flavours), run_dir)
    tables = read_raw(raw, flavours)
    write_tables(tables, corner, folder)
    if not keep_raw:
        raw.unlink()
    return corner.name


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def build(folder=LUT, specification=SPECIFICATION, jobs=None):
    """Sweeps every corner, shared among the cores, and writes the index last."""
    folder = Path(folder)
    chosen = corners(specification)
    index = folder / "index.json"
    index.unlink(missing_ok=True)
    with ProcessPoolExecutor(max_workers=jobs or workers()) as pool:
        done = list(pool.map(sweep_corner, chosen, [folder] * len(chosen)))
    index.write_text(json.dumps({
        "flavours": {name: list(flavour.lengths) for name, flavour in FLAVOURS.items()},
        "corners": {corner.name: {"process": corner.process, "temp": corner.temp} for corner in chosen},
        "vgs": VGS.tolist(), "vds": VDS.tolist(), "vsb": list(VSB), "width": WIDTH,
        "quantities": list(QUANTITIES),
    }, indent=1) + "\n")
    return done


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lut", default=str(LUT))
    parser.add_argument("--specification", default=str(SPECIFICATION))
    parser.add_argument("--jobs", type=int, default=None)
    options = parser.parse_args(argv)
    start = time.monotonic()
    try:
        done = build(options.lut, options.specification, options.jobs)
    except (SweepError, kit.KitError) as error:
        print(f"sweeps failed: {error}", file=sys.stderr)
        return 1
    print(f"gm/Id tables written: {len(FLAVOURS)} flavours at {len(done)} corners in {options.lut} "
          f"({time.monotonic() - start:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
