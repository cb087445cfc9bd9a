"""The sizing's wiring budget hung on the OTA schematic, and the ac bench run where the phase margin is least.

A copy of the OTA netlist gets an ideal capacitor to VSS on each budgeted net, written inside the subcircuit
ota, so the OTA netlist itself stays as built and every net keeps the name that the benches' node sets give
it. The booster outputs' wiring adds to their compensation, so the budget is also run with GCP and GCN left
bare.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from rombic.blocks import ota as block
from rombic.studies import cmfb_study

CORNERS = ("fs_hot", "ff_hot", "fs_room")
TARGET_DEG = 62.0
HELPFUL = ("GCP", "GCN")

# the booster tiles' inner nets, by their names in the budget
INNER = {f"{net}{side}": (f"xbooster_{side.lower()}", net.lower()) for side in "PN" for net in ("YA", "YB", "MB")}
OUT = Path("build/wiring")


class WiringError(RuntimeError):
    pass


def budget(sizing=block.SIZING):
    """The [wiring] table of the sizing file, in fF per net."""
    try:
        data = tomllib.loads(Path(sizing).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WiringError(f"cannot read {sizing}: {error}") from None
    table = data.get("wiring")
    if not isinstance(table, dict) or not table:
        raise WiringError(f"{sizing} has no [wiring] table")
    for net, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise WiringError(f"{sizing}: the wiring of {net} is {value!r}, not a number of fF of at least 0")
    return {net: float(value) for net, value in table.items()}


def loaded_netlist(text, load):
    """The OTA netlist text with a capacitor of load (fF per net) on each named net, inside the subcircuit ota.

    An inner net of a booster tile is named through its instance, xbooster_p.ya, which ngspice expands to the
    tile's own net.
    """
    header = re.search(r"^\.subckt ota (.+)$", text, flags=re.MULTILINE)
    end = re.search(r"^\.ends ota$", text, flags=re.MULTILINE)
    if not header or not end or end.start() < header.end():
        raise WiringError("the netlist holds no subcircuit ota")
    ports = header.group(1).split()
    body = [line.split() for line in text[header.end():end.start()].splitlines() if line and line[0] in "XxCcRr"]
    nodes = {word for words in body for word in words[1:]}
    instances = {words[0].lower() for words in body}
    missing = [net for net in load if net not in nodes and net not in ports
               and not (net in INNER and INNER[net][0] in instances)]
    if missing:
        raise WiringError(f"the OTA has no net {', '.join(missing)}")

    lines = ["* the wiring budget, an ideal capacitor on each net"]
    for net, value in load.items():
        node = ".".join(INNER[net]) if net in INNER else net
        lines.append(f"CWIRE_{net} {node} VSS {value:g}f")
    return text[:end.start()] + "\n".join(lines) + "\n" + text[end.start():]


def cases(load):
    bare = {net: value for net, value in load.items() if net not in HELPFUL}
    return {"budget": load, "budget, GCP and GCN bare": bare}


def run(out=OUT, netlist=block.NETLIST, sizing=block.SIZING, jobs=2):
    """Unity-gain frequency and phase margin of each load case at each corner: {case: {corner: (MHz, deg)}}."""
    text = Path(netlist).read_text()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    found = {}
    for index, (case, load) in enumerate(cases(budget(sizing)).items()):
        path = out / f"ota-loaded-{index}.spice"
        path.write_text(loaded_netlist(text, load))
        folder = cmfb_study.simulate(path, ["ac"], out / f"run-{index}", "--corner", ",".join(CORNERS),
                                     "-j", str(jobs))
        figures = cmfb_study.figures(folder, "ac", ["ugf_mhz", "phase_margin_deg"])
        if sorted(figures) != sorted(CORNERS):
            raise WiringError(f"{folder} ran {', '.join(sorted(figures))}, not {', '.join(CORNERS)}")
        found[case] = {corner: (figures[corner]["ugf_mhz"], figures[corner]["phase_margin_deg"])
                       for corner in CORNERS}
    return found


def shortfalls(found, target=TARGET_DEG):
    return [f"{case} at {corner}: {margin:.2f} deg, under {target:g}"
            for case, corners in found.items() for corner, (_, margin) in corners.items() if margin < target]


def table(found):
    lines = ["| Load | Corner | UGF (MHz) | Phase margin (deg) |", "|---|---|---|---|"]
    for case, corners in found.items():
        for corner, (ugf, margin) in corners.items():
            lines.append(f"| {case} | {corner} | {ugf:.1f} | {margin:.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--netlist", default=str(block.NETLIST))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    try:
        found = run(options.out, options.netlist, jobs=options.jobs)
    except (WiringError, cmfb_study.StudyError) as error:
        print(f"wiring budget run FAILED: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(found)))
    missed = shortfalls(found)
    if missed:
        print("wiring budget run FAILED: " + "; ".join(missed), file=sys.stderr)
        return 1
    print(f"wiring budget run passed: every phase margin at least {TARGET_DEG:g} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
