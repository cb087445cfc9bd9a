"""Writes the OTA netlist from blocks/ota/sizing.toml, every cell from its primitive's generator."""

import argparse
import sys
import tomllib
from pathlib import Path

import jinja2

from rombic.primitives import cascode_stack, common_centroid_pair, current_mirror
from rombic.primitives.base import Device
from rombic.primitives.cascode_stack import CascodeParameters
from rombic.primitives.current_mirror import MirrorParameters
from rombic.primitives.pair import PairParameters
from rombic.row import LayoutError

BLOCK = Path(__file__).resolve().parents[2] / "blocks" / "ota"
SIZING = BLOCK / "sizing.toml"
NETLIST = Path("build/netlist/ota.spice")

CANDIDATES = ("plain", "boosted")
SENSORS = ("pairs", "resistors")

# the cells each candidate instantiates, by their names in sizing.toml
CORE = ("pair", "tail", "sink", "top", "share", "sense", "sense_load", "sense_tails", "bias_p", "bias_sinks",
        "vcn", "vcp")
BOOSTERS = ("booster_pair", "booster_stack", "booster_mirror", "booster_tails")

# the resistive sensor's strips and bridge capacitors, in um
RESISTOR_LENGTH = 4500
BRIDGE_SIDE = 5

DEVICE_KEYS = {"flavour", "w", "l", "fingers"}
KEYS = {
    "common_centroid_pair": DEVICE_KEYS | {"kind", "current", "unit"},
    "current_mirror": DEVICE_KEYS | {"kind", "current", "ratio"},
    "cascode_stack": {"kind", "current", "lower", "upper"},
}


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
        if isinstance(side, bool) or not isinstance(side, (int, float)) or side <= 0:
            raise SizingFileError(f"{path}: [compensation] booster_side must be a side in um, not {side!r}")
    return data


def check_entry(path, name, entry):
    kind = entry.get("kind")
    if kind not in KEYS:
        raise SizingFileError(f"{path}: cell {name} has kind {kind!r}, not one of {', '.join(KEYS)}")
    if set(entry) != KEYS[kind]:
        raise SizingFileError(f"{path}: cell {name} ({kind}) has keys {', '.join(sorted(entry))}, "
                              f"not {', '.join(sorted(KEYS[kind]))}")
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
                                                    entry["current"], unit=entry["unit"])
    if kind == "current_mirror":
        return current_mirror, MirrorParameters(entry["flavour"], entry["w"], entry["l"], entry["fingers"],
                                                entry["ratio"], entry["current"])
    return cascode_stack, CascodeParameters(stack_device(entry["lower"]), stack_device(entry["upper"]),
                                            entry["current"])


def cell_netlists(data):
    names = CORE + (BOOSTERS if data["candidate"] == "boosted" else ())
    texts = []
    for name in names:
        module, values = parameters(data["cell"][name])
        try:
            texts.append(module.build(f"ota_{name}", values).netlist)
        except (LayoutError, TypeError) as error:
            raise SizingFileError(f"cell {name}: {error}") from None
    return texts


def netlist(path=SIZING):
    data = load(path)
    boosted = data["candidate"] == "boosted"
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(BLOCK)), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("ota.spice.j2").render(
        candidate=data["candidate"], sensor=data["sensor"], cells=cell_netlists(data),
        gate_p="GCP" if boosted else "VCP", gate_n="GCN" if boosted else "VCP",
        resistor_length=RESISTOR_LENGTH, bridge_side=BRIDGE_SIDE,
        compensation_side=f"{data['compensation']['booster_side']:g}" if boosted else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--out", default=str(NETLIST))
    options = parser.parse_args(argv)
    try:
        text = netlist(options.sizing)
    except SizingFileError as error:
        print(f"rombic.blocks.ota: {error}; nothing was written", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"ota: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
