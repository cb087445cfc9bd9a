"""Builds the primitive cells: Tcl, GDS through Magic, and netlists, under build/."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rombic import magic, primitives
from rombic.row import LayoutError
from rombic.tcl import script

BUILD = Path("build")


def generate(name):
    module, parameters = primitives.cells()[name]
    try:
        built = module.build(name, parameters)
    except LayoutError as error:
        raise LayoutError(f"{name}: {error}") from None
    return built.cell, built.netlist


def write(name, cell, netlist, build=BUILD):
    """Tcl, GDS and netlist of one cell; a netlist of None keeps the one that is there, such as the OTA's
    schematic beside its layout."""
    for folder in ("tcl", "gds", "netlist", "magic"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    gds = (build / "gds" / f"{name}.gds").resolve()
    tcl = build / "tcl" / f"{name}.tcl"
    tcl.write_text(script(cell, str(gds)))
    if netlist is not None:
        (build / "netlist" / f"{name}.spice").write_text(netlist)
    magic.run(tcl, build / "magic" / name)
    if not gds.is_file():
        raise magic.MagicError(f"Magic wrote no GDS for {name}")
    return gds


def write_all(generated, build, jobs):
    """Write every (cell, netlist) by name, Magic runs in parallel; returns how many failed."""
    failed = 0
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {name: pool.submit(write, name, cell, netlist, build) for name, (cell, netlist) in generated.items()}
        for name, run in runs.items():
            try:
                print(f"{name}: {run.result()}")
            except Exception as error:
                failed += 1
                print(f"{name}: {error}", file=sys.stderr)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names (default: every primitive cell)")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(argv)

    names = options.cells or list(primitives.cells())
    unknown = [name for name in names if name not in primitives.cells()]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")

    # every generator runs before anything is written, so a bad parameter writes nothing
    generated = {name: generate(name) for name in names}
    return 1 if write_all(generated, Path(options.build), options.jobs) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as error:
        sys.exit(f"rombic.build: {error}; nothing was written")
