import re
from dataclasses import replace

import pytest

from rombic import build, primitives
from rombic.primitives import common_centroid_pair, interdigitated_pair
from rombic.row import DUMMY, LayoutError

ALL = {name: entry for name, entry in primitives.cells().items()
       if entry[0] in (interdigitated_pair, common_centroid_pair)}


def instances(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("XM")]


@pytest.mark.parametrize("name", sorted(ALL))
def test_netlist_is_the_drawn_row(name):
    module, parameters = ALL[name]
    built = module.build(name, parameters)
    cell, netlist, row = built.cell, built.netlist, built.row
    lines = instances(netlist)
    assert len(lines) == len(row.pattern)
    for line, finger in zip(lines, row.fingers):
        assert line[1:5] == [finger.drain, finger.gate, finger.source, finger.body]
        assert line[5] == row.model
    assert not re.search(r"\bm\s*=", netlist)

    per_device = parameters.fingers * parameters.m
    assert row.pattern.count("A") == row.pattern.count("B") == per_device
    assert row.pattern.startswith(DUMMY) and row.pattern.endswith(DUMMY)


def test_common_centroid_pattern_is_symmetric():
    for fingers in (2, 4, 8):
        core = common_centroid_pair.unit_pattern(fingers)
        assert core == core[::-1]
        positions = {letter: [i for i, each in enumerate(core) if each == letter] for letter in "AB"}
        assert sum(positions["A"]) == sum(positions["B"])


def test_interdigitated_pattern_alternates_in_pairs():
    assert interdigitated_pair.unit_pattern(4) == "AABBAABB"


@pytest.mark.parametrize("change, words", [
    ({"w": 0.3}, "W = 0.3 um .*difftap.2"),
    ({"fingers": 0}, "fingers = 0"),
    ({"fingers": 3}, "fingers = 3"),
    ({"m": 0}, "m = 0"),
    ({"l": 0.1}, "L = 0.1 um .*poly.1a"),
    ({"w": 1.0025}, "W = 1.0025 um is off the 0.005 um grid"),
])
def test_bad_parameters_stop_and_write_nothing(tmp_path, monkeypatch, change, words):
    name = "common_centroid_pair_2"
    sets = dict(common_centroid_pair.PARAMETER_SETS)
    sets[name] = replace(sets[name], **change)
    monkeypatch.setattr(common_centroid_pair, "PARAMETER_SETS", sets)
    with pytest.raises(LayoutError, match=words):
        build.main(["--build", str(tmp_path / "build")])
    assert not (tmp_path / "build").exists()


def test_unknown_pattern_letter_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(common_centroid_pair, "unit_pattern", lambda fingers: "AXXA")
    with pytest.raises(LayoutError, match="letter 'X'"):
        build.main(["--build", str(tmp_path / "build")])
    assert not (tmp_path / "build").exists()
