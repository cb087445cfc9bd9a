from dataclasses import replace

import pytest

from rombic import build, primitives
from rombic.primitives import common_centroid_pair, interdigitated_pair
from rombic.row import LayoutError
from tests.cases.cells import builds_nothing, centres

ALL = {name: entry for name, entry in primitives.cells().items()
       if entry[0] in (interdigitated_pair, common_centroid_pair)}


@pytest.mark.parametrize("name", sorted(ALL))
def test_halves_hold_their_fingers(name):
    module, parameters = ALL[name]
    drawn = "".join(row.pattern for row in module.build(name, parameters).rows)
    per_device = parameters.fingers * parameters.m
    assert drawn.count("A") == drawn.count("B") == per_device


def test_common_centroid_pattern_is_symmetric():
    for fingers in (2, 4, 8):
        core = common_centroid_pair.unit_pattern(fingers)
        assert core == core[::-1]
        centre = centres(core)
        assert centre["A"] == centre["B"]


def test_interdigitated_pattern_alternates_in_pairs():
    assert interdigitated_pair.unit_pattern(4) == "AABBAABB"


@pytest.mark.parametrize("module, change, words", [
    (common_centroid_pair, {"w": 0.3}, "W = 0.3 um .*difftap.2"),
    (common_centroid_pair, {"fingers": 0}, "fingers = 0"),
    (common_centroid_pair, {"fingers": 3}, "fingers = 3"),
    (common_centroid_pair, {"m": 0}, "m = 0"),
    (common_centroid_pair, {"l": 0.1}, "L = 0.1 um .*poly.1a"),
    (common_centroid_pair, {"w": 1.0025}, "W = 1.0025 um is off the 0.005 um grid"),
    (common_centroid_pair, {"unit": "AABB"}, "repeats ABBA or AABBBBAA"),
    (common_centroid_pair, {"unit": "AABBBBAA", "fingers": 2}, "four fingers of each device"),
    (common_centroid_pair, {"unit": "AABBBBAA", "fingers": 6}, "four fingers of each device"),
    (common_centroid_pair, {"gate_exits": "opposite"}, "only a row of AABBBBAA units is mirrored"),
    (common_centroid_pair, {"gate_exits": "left"}, "gate_exits = 'left'"),
    (common_centroid_pair, {"unit": "AABBBBAA", "fingers": 4, "gate_exits": "both"}, "gate_exits = 'both'"),
    (interdigitated_pair, {"unit": "AABBBBAA"}, "repeats AABB only"),
    (interdigitated_pair, {"gate_exits": "opposite"}, "not drawn as a mirrored row"),
    (interdigitated_pair, {"gate_exits": "left"}, "gate_exits = 'left'"),
])
def test_bad_parameters_stop_and_write_nothing(tmp_path, monkeypatch, module, change, words):
    name = f"{module.__name__.rsplit('.', 1)[1]}_2"
    builds_nothing(tmp_path, monkeypatch, module, name, replace(module.PARAMETER_SETS[name], **change), words)


def test_unknown_pattern_letter_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(common_centroid_pair, "unit_pattern", lambda fingers: "AXXA")
    with pytest.raises(LayoutError, match="letter 'X'"):
        build.main(["--build", str(tmp_path / "build")])
    assert not (tmp_path / "build").exists()


def test_mirrored_unit_ends_on_the_source_with_dummies_on_it():
    parameters = common_centroid_pair.PARAMETER_SETS["common_centroid_pair_4"]
    row = common_centroid_pair.build("common_centroid_pair_4", parameters).row
    core = row.pattern.strip("D")
    assert core == "AABBBBAA" * 2
    assert centres(core)["A"] == centres(core)["B"]
    assert row.columns[0] == row.columns[-1] == "S"
    assert {finger.drain for finger in row.fingers if finger.dummy} == {"S"}
    assert row.columns.count("DA") == row.columns.count("DB")


def test_mirrored_row_brings_both_gates_out_alike():
    parameters = common_centroid_pair.PARAMETER_SETS["common_centroid_pair_4"]
    built = common_centroid_pair.build("common_centroid_pair_4", parameters)
    upper, lower = built.pins["GA"][1], built.pins["GB"][1]
    assert built.pins["GA"][0] == built.pins["GB"][0] == "metal1"
    assert (upper.x1, upper.x2, upper.width, upper.height) == (lower.x1, lower.x2, lower.width, lower.height)
    assert lower.y2 < 0 < upper.y1
    first, second = built.row.tracks["DA"], built.row.tracks["DB"]
    assert (first.x1, first.x2) == (second.x1, second.x2)


def test_opposite_pair_brings_its_gates_out_at_both_ends_alike():
    parameters = common_centroid_pair.PARAMETER_SETS["common_centroid_pair_6"]
    assert parameters.gate_exits == "opposite"
    built = common_centroid_pair.build("common_centroid_pair_6", parameters)
    diff = built.cell.layers("ndiff")[0]
    upper, lower = built.pins["GA"][1], built.pins["GB"][1]
    assert built.pins["GA"][0] == built.pins["GB"][0] == "metal1"
    assert upper.x1 > diff.x2 and lower.x2 < diff.x1
    assert (upper.x1 + lower.x2, upper.x2 + lower.x1) == (diff.x1 + diff.x2,) * 2
    assert (upper.width, upper.height) == (lower.width, lower.height)
    assert lower.y2 < 0 < upper.y1
    first, second = built.row.tracks["DA"], built.row.tracks["DB"]
    assert (first.x1, first.x2) == (second.x1, second.x2)


def test_opposite_pair_keeps_the_netlist_of_the_same_pair_leaving_right():
    parameters = common_centroid_pair.PARAMETER_SETS["common_centroid_pair_6"]
    opposite = common_centroid_pair.build("pair", parameters)
    right = common_centroid_pair.build("pair", replace(parameters, gate_exits="right"))
    assert opposite.netlist == right.netlist
    assert opposite.ports == right.ports
    assert right.pins["GA"] == opposite.pins["GA"] and right.pins["GB"] != opposite.pins["GB"]
