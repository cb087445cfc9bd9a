"""The layout every primitive bench deck shares, and the writing of a deck beside its generator."""

from pathlib import Path


def assemble(header, cells, cell_lines, analysis, measure):
    """Header, one block per cell, then a control block that runs the analysis and measures each cell.

    cell_lines and measure take (index, name, parameters) and return lines; index counts from 1.
    """
    numbered = list(enumerate(cells.items(), start=1))
    lines = [header.rstrip("\n")]
    for index, (name, parameters) in numbered:
        lines += ["", *cell_lines(index, name, parameters)]
    lines += ["", ".control", analysis]
    for index, (name, parameters) in numbered:
        lines += [f"* {name}", *measure(index, name, parameters)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_beside(generator, text):
    """Write the deck next to the script that generates it, as NAME.sp for NAME.py."""
    Path(generator).with_suffix(".sp").write_text(text)
    return 0
