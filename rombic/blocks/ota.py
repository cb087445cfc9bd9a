"""Writes the OTA netlist from blocks/ota/sizing.toml, and every cell's Tcl, GDS and netlist from its
primitive's generator."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import jinja2

from rombic import build
from rombic.blocks import floorplan
from rombic.blocks import tiles as tile_layouts
from rombic.primitives import cascode_stack, common_centroid_pair, current_mirror, mim_array, poly_resistor
from rombic.primitives.base import Device
from rombic.primitives.cascode_stack import CascodeParameters
from rombic.primitives.current_mirror import MirrorParameters
from rombic.primitives.mim_array import ArrayParameters
from rombic.primitives.pair import PairParameters
from rombic.primitives.poly_resistor import ResistorParameters
from rombic.row import RIGHT, LayoutError

BLOCK = Path(__file__).resolve().parents[2] / "blocks" / "ota"
SIZING = BLOCK / "sizing.toml"
NETLIST = Path("build/netlist/ota.spice")

CANDIDATES = ("plain", "boosted")
SENSORS = ("pairs", "resistors")

# the cells each candidate instantiates, by their names in sizing.toml
CORE = ("pair", "tail", "sink", "top", "share", "sense", "sense_load", "sense_tails", "bias_p", "bias_sinks",
        "vcn", "vcp")
BOOSTERS = ("booster_pair", "booster_stack", "booster_mirror", "booster_tails")

SENSOR_NETWORK = {"length", "legs", "bridge_side"}

DEVICE_KEYS = {"flavour", "w", "l", "fingers"}
KEYS = {
    "common_centroid_pair": DEVICE_KEYS | {"kind", "current", "unit"},
    "current_mirror": DEVICE_KEYS | {"kind", "current", "ratio"},
    "cascode_stack": {"kind", "current", "lower", "upper"},
}
# keys an entry may leave out, each for its primitive's default
OPTIONAL = {"common_centroid_pair": {"rows", "gate_exits"}}


class SizingFileError(ValueError):
    pass


def load(path=SIZING):
    """The sizing file, with every key the netlist needs checked."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingFileError(f"cannot read {path}: {error}") from None
    if data.get("candidate") not in CANDIDATES:
        raise SizingFileError(f"{path}: candidate must be one of {', '.join(CANDIDATES)}, "
                              f"not {data.get('candidate')!r}")
    if data.get("sensor") not in SENSORS:
        raise SizingFileError(f"{path}: sensor must be one of {', '.join(SENSORS)}, not {data.get('sensor')!r}")
    cells = data.get("cell", {})
    wanted = CORE + (BOOSTERS if data["candidate"] == "boosted" else ())
    missing = [name for name in wanted if name not in cells]
    if missing:
        raise SizingFileError(f"{path} has no cell {', '.join(missing)}")
    for name in wanted:
        check_entry(path, name, cells[name])
    if data["candidate"] == "boosted":
        side = data.get("compensation", {}).get("booster_side")
        if not positive(side):
            raise SizingFileError(f"{path}: [compensation] booster_side must be a side in um, not {side!r}")
    if data["sensor"] == "resistors":
        network = data.get("sensor_network", {})
        if set(network) != SENSOR_NETWORK or not all(positive(value) for value in network.values()):
            raise SizingFileError(f"{path}: [sensor_network] needs {', '.join(sorted(SENSOR_NETWORK))}, each "
                                  f"a positive number, not {network!r}")
    return data


def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and value > 0


def check_entry(path, name, entry):
    kind = entry.get("kind")
    if kind not in KEYS:
        raise SizingFileError(f"{path}: cell {name} has kind {kind!r}, not one of {', '.join(KEYS)}")
    optional = OPTIONAL.get(kind, set())
    if not KEYS[kind] <= set(entry) <= KEYS[kind] | optional:
        allowed = ", ".join(sorted(KEYS[kind])) + "".join(f" and optionally {key}" for key in sorted(optional))
        raise SizingFileError(f"{path}: cell {name} ({kind}) has keys {', '.join(sorted(entry))}, not {allowed}")
    devices = [entry["lower"], entry["upper"]] if kind == "cascode_stack" else [entry]
    for found in devices:
        if not isinstance(found, dict) or not DEVICE_KEYS <= set(found):
            raise SizingFileError(f"{path}: cell {name} lacks one of {', '.join(sorted(DEVICE_KEYS))}")


def stack_device(entry):
    return Device(entry["flavour"], entry["w"], entry["l"], entry["fingers"])


def parameters(entry):
    kind = entry["kind"]
    if kind == "common_centroid_pair":
        return common_centroid_pair, PairParameters(entry["flavour"], entry["w"], entry["l"], entry["fingers"],
                                                    entry["current"], unit=entry["unit"], rows=entry.get("rows", 1),
                                                    gate_exits=entry.get("gate_exits", RIGHT))
    if kind == "current_mirror":
        return current_mirror, MirrorParameters(entry["flavour"], entry["w"], entry["l"], entry["fingers"],
                                                entry["ratio"], entry["current"])
    return cascode_stack, CascodeParameters(stack_device(entry["lower"]), stack_device(entry["upper"]),
                                            entry["current"])


def passive_parameters(data):
    """The capacitor and resistor cells, from [compensation] and [sensor_network]."""
    found = {}
    if data["candidate"] == "boosted":
        side = data["compensation"]["booster_side"]
        found["booster_cap"] = (mim_array, ArrayParameters(unit=side, rows=1, columns="A"))
    if data["sensor"] == "resistors":
        network = data["sensor_network"]
        found["sense_resistor"] = (poly_resistor, ResistorParameters(network["length"], network["legs"]))
        found["sense_bridge"] = (mim_array, ArrayParameters(unit=network["bridge_side"], rows=1, columns="A"))
    return found


def cells(data):
    """Every cell that the netlist instantiates, by its cell name, drawn from its sizing entry."""
    names = CORE + (BOOSTERS if data["candidate"] == "boosted" else ())
    entries = {name: parameters(data["cell"][name]) for name in names} | passive_parameters(data)
    drawn = {}
    for name, (module, values) in entries.items():
        try:
            drawn[f"ota_{name}"] = module.build(f"ota_{name}", values)
        except (LayoutError, TypeError) as error:
            raise SizingFileError(f"cell {name}: {error}") from None
    return drawn


def tiles(data, drawn):
    """The composed tiles that the netlist instantiates, from the drawn cells."""
    try:
        found = {"ota_cmfb": tile_layouts.cmfb(drawn)}
        if data["candidate"] == "boosted":
            found["ota_booster"] = tile_layouts.booster(drawn)
    except LayoutError as error:
        raise SizingFileError(f"the cells of this sizing cannot be composed: {error}") from None
    return found


def own_subcircuit(tile):
    """A tile's own subcircuit, without the cells' subcircuits that its netlist file carries too."""
    return tile.netlist[tile.netlist.rindex(".subckt "):]


def cell_netlists(data):
    drawn = cells(data)
    return [primitive.netlist for primitive in drawn.values()] + \
        [own_subcircuit(tile) for tile in tiles(data, drawn).values()]


def netlist(path=SIZING):
    data = load(path)
    boosted = data["candidate"] == "boosted"
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(BLOCK)), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("ota.spice.j2").render(
        candidate=data["candidate"], sensor=data["sensor"], cells=cell_netlists(data),
        gate_p="GCP" if boosted else "VCP", gate_n="GCN" if boosted else "VCP")


def write_cells(drawn, folder, jobs, keep_netlist=False):
    """Each cell's Tcl, GDS (through Magic) and netlist under folder; the number of cells that failed."""
    return build.write_all({name: (primitive.cell, None if keep_netlist else primitive.netlist)
                            for name, primitive in drawn.items()}, folder, jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--out", default=str(NETLIST))
    parser.add_argument("--build", default=str(build.BUILD), help="folder for the cells' Tcl, GDS and netlists")
    parser.add_argument("--netlist-only", action="store_true", help="write the OTA netlist and no cell")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(argv)
    try:
        data = load(options.sizing)
        text = netlist(options.sizing)
        drawn = {} if options.netlist_only else cells(data)
        composed = tiles(data, drawn) if drawn else {}
    except (SizingFileError, LayoutError) as error:
        print(f"rombic.blocks.ota: {error}; nothing was written", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"ota: {out}")

    # the tiles read their cells' GDS, and the OTA's top cell reads theirs, so each is written after them
    if write_cells(drawn, Path(options.build), options.jobs):
        return 1
    if write_cells(composed, Path(options.build), options.jobs):
        return 1
    if not composed:
        return 0
    return write_layout(drawn | composed, Path(options.build))


def write_layout(drawn, folder):
    """The OTA's top cell from its floorplan, as Tcl and GDS; its netlist stays the schematic's."""
    try:
        block, _ = floorplan.compose_ota(drawn)
    except LayoutError as error:
        print(f"rombic.blocks.ota: the OTA's cells cannot be composed: {error}", file=sys.stderr)
        return 1
    return write_cells({"ota": floorplan.primitive(block)}, folder, 1, keep_netlist=True)


if __name__ == "__main__":
    sys.exit(main())
