"""Helpers the primitive tests share for reading a generator's netlist and row pattern."""


def instances(netlist):
    """The device lines of a netlist, split into words."""
    return [line.split() for line in netlist.splitlines() if line.startswith("XM")]


def centres(core):
    """Mean finger position of devices A and B in a pattern without its dummies."""
    positions = {letter: [index for index, each in enumerate(core) if each == letter] for letter in "AB"}
    return {letter: sum(found) / len(found) for letter, found in positions.items()}
