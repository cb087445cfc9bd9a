"""The OTA's coarser R-C netlist: Magic's, with each supply shorted into one node.

Of Magic's 21,800 or so resistors, 92 % mesh the pieces of VDD and VSS, and they slow every bench about
fifteenfold. The signal nets keep every resistor and capacitor that Magic wrote.
"""

import argparse
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
IN = Path("build/extracted/ota.spice")
OUT = Path("build/extracted/ota_coarse.spice")


# Magic's netlist and the coarser one agree on the offset bench's nominal point within this much
OFFSET_AGREEMENT_MV = 0.1


class CoarseError(ValueError):
    pass


def offsets_agree(full, coarser, limit=OFFSET_AGREEMENT_MV):
    """True when the nominal offsets in mV read on Magic's netlist and on the coarser one lie within limit."""
    for value in (full, coarser):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise CoarseError(f"an offset of {value!r} is not a number")
    return abs(full - coarser) <= limit + 1e-12


def supply_of(node, supplies):
    """The supply that a node is a piece of (signoff names a net's pieces NET__something), or None."""
    net = node.split("__")[0].upper()
    return net if net in supplies else None


def rename(node, supplies):
    return supply_of(node, supplies) or node


def element(line, number, supplies):
    """A resistor or capacitor line with its two nodes renamed, or None where both ends are one supply."""
    words = line.split()
    if len(words) != 4:
        raise CoarseError(f"line {number}: a two-node element needs two nodes and a value: {line.strip()}")
    first, second = rename(words[1], supplies), rename(words[2], supplies)
    if first == second and first in supplies:
        return None
    return " ".join([words[0], first, second, words[3]])


def device(line, supplies):
    """A subcircuit instance with each node renamed; its last word is the cell, and key=value words stay."""
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word][:-1]
    renamed = [words[0]] + [rename(word, supplies) if word in nodes else word for word in words[1:]]
    return " ".join(renamed)


def coarse(text, supplies=SUPPLIES):
    """The netlist with each supply shorted; returns the text and the counts kept and dropped."""
    lines, counts = [], {"resistors": 0, "capacitors": 0, "dropped": 0, "devices": 0}
    inside = False
    for number, line in enumerate(text.splitlines(), start=1):
        head = line[:1].upper()
        if line.startswith("+"):
            raise CoarseError(f"line {number}: a continued line is not read: {line.strip()}")
        if line.lower().startswith(".subckt"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        if head in ("R", "C"):
            found = element(line, number, supplies)
            if found is None:
                counts["dropped"] += 1
                continue
            counts["resistors" if head == "R" else "capacitors"] += 1
            lines.append(found)
        elif head == "X":
            counts["devices"] += 1
            lines.append(device(line, supplies))
        elif head in ("*", ".", "") or not line.strip():
            lines.append(line)
        else:
            raise CoarseError(f"line {number}: an element of kind {line[:1]!r} is not read: {line.strip()}")
    if inside:
        raise CoarseError("the netlist's subcircuit has no .ends")
    if not counts["devices"] or not counts["capacitors"]:
        raise CoarseError("the netlist holds no device or no capacitor, so it is not an extraction")
    return "\n".join(lines) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist", nargs="?", default=str(IN))
    parser.add_argument("out", nargs="?", default=str(OUT))
    options = parser.parse_args(argv)
    try:
        text, counts = coarse(Path(options.netlist).read_text())
    except (OSError, CoarseError) as error:
        print(f"rombic.coarse: {error}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    print(f"rombic.coarse: {options.out}: {counts['devices']} devices, {counts['resistors']} resistors and "
          f"{counts['capacitors']} capacitors kept, {counts['dropped']} elements between pieces of one supply "
          f"dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
