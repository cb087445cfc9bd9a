"""Wiring capacitance of each net of an extracted netlist, read against the sizing's wiring budget: the booster
tile's inner nets, or the whole OTA's folding nodes, booster outputs and booster inner nets."""

import argparse
import re
import sys
from pathlib import Path

from rombic.checks.verdict import verdict
from rombic.studies.wiring import WiringError, budget

SIZING = Path("blocks/ota/sizing.toml")

# each tile net, and the budget entries of the nets that it is in the OTA
TILE_NETS = {
    "ota_booster": {"YA": ("YAP", "YAN"), "YB": ("YBP", "YBN"), "MB": ("MBP", "MBN")},
    # the whole OTA: its folding nodes and booster outputs, and each booster tile's inner nets under the
    # names that the flat extraction gives them (Xbooster_p/YA becomes XBOOSTER_P_YA)
    "ota": {"FP": ("FP",), "FN": ("FN",), "GCP": ("GCP",), "GCN": ("GCN",),
            "XBOOSTER_P_YA": ("YAP",), "XBOOSTER_P_YB": ("YBP",), "XBOOSTER_P_MB": ("MBP",),
            "XBOOSTER_N_YA": ("YAN",), "XBOOSTER_N_YB": ("YBN",), "XBOOSTER_N_MB": ("MBN",)},
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)F?$", re.IGNORECASE)


# a netlist that cannot be read exits apart from a net over its budget, so CI can tell them apart
UNREAD = 2


class ExtractedError(RuntimeError):
    pass


def farads(word):
    match = VALUE.match(word)
    if not match:
        raise ExtractedError(f"capacitance {word!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_of(node):
    """signoff names a net's pieces NET__something, and SPICE names know no case."""
    return node.split("__")[0].upper()


def net_wiring(text):
    """Wiring capacitance in fF on each net: every capacitor between two nets counts for both."""
    found = {}
    capacitors = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            raise ExtractedError(f"line {number}: a continued line is not read: {line.strip()}")
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise ExtractedError(f"line {number}: a capacitor needs two nodes and a value: {line.strip()}")
        capacitors += 1
        first, second = net_of(words[1]), net_of(words[2])
        if first == second:
            continue
        value = farads(words[3]) * 1e15
        for net in (first, second):
            found[net] = found.get(net, 0.0) + value
    if not capacitors:
        raise ExtractedError("the netlist holds no capacitor, so no wiring was extracted")
    return found


def limits(tile, table):
    """The budget of each tile net: the least of the OTA nets that it is."""
    found = {}
    for net, names in TILE_NETS[tile].items():
        missing = [name for name in names if name not in table]
        if missing:
            raise ExtractedError(f"the wiring budget has no {', '.join(missing)}")
        found[net] = min(table[name] for name in names)
    return found


def differences(wiring, allowed):
    """Each tile net over its budget or missing from the extraction."""
    failures = []
    for net, limit in allowed.items():
        if net not in wiring:
            failures.append(f"{net}: not in the extracted netlist")
        elif wiring[net] > limit:
            failures.append(f"{net}: {wiring[net]:.3f} fF of wiring, over the budget of {limit:g} fF")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tile", choices=sorted(TILE_NETS))
    parser.add_argument("--netlist", help="extracted netlist (default: build/extracted/TILE.spice)")
    parser.add_argument("--sizing", default=str(SIZING))
    options = parser.parse_args(argv)
    path = Path(options.netlist or f"build/extracted/{options.tile}.spice")
    try:
        wiring = net_wiring(path.read_text())
        allowed = limits(options.tile, budget(options.sizing))
    except (OSError, ExtractedError, WiringError) as error:
        verdict("wiring", [f"{options.tile}: {error}"], 1)
        return UNREAD
    for net, limit in allowed.items():
        print(f"{options.tile} {net}: {wiring.get(net, float('nan')):.3f} fF (budget {limit:g} fF)")
    return verdict("wiring", [f"{options.tile} {line}" for line in differences(wiring, allowed)], 1)


if __name__ == "__main__":
    sys.exit(main())
