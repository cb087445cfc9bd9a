"""Helpers the primitive tests share for reading a generator's netlist and row pattern, and for bad parameters."""

import pytest

from rombic import build
from rombic.row import LayoutError


def instances(netlist):
    """The device lines of a netlist, split into words."""
    return [line.split() for line in netlist.splitlines() if line.startswith("XM")]


def centres(core):
    """Mean finger position of devices A and B in a pattern without its dummies."""
    positions = {letter: [index for index, each in enumerate(core) if each == letter] for letter in "AB"}
    return {letter: sum(found) / len(found) for letter, found in positions.items()}


def builds_nothing(tmp_path, monkeypatch, module, name, parameters, words):
    """A build with one parameter set replaced stops with words in its error and writes nothing."""
    monkeypatch.setattr(module, "PARAMETER_SETS", {**module.PARAMETER_SETS, name: parameters})
    with pytest.raises(LayoutError, match=words):
        build.main(["--build", str(tmp_path / "build")])
    assert not (tmp_path / "build").exists()
