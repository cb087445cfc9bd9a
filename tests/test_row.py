import pytest

from rombic.row import LayoutError, assign_nets, check_parameters, draw_row
from rombic.tcl import Cell

DRAINS = {"A": "DA", "B": "DB"}
GATES = {"A": "GA", "B": "GB"}


def nets(pattern):
    return assign_nets(pattern, DRAINS, GATES, "S", "VSS")


def test_common_centroid_columns():
    columns, fingers = nets("DABBAD")
    assert columns == ["DA", "DA", "S", "DB", "S", "DA", "DA"]
    assert [(f.device, f.drain, f.gate, f.source) for f in fingers[1:5]] == [
        ("A", "DA", "GA", "S"), ("B", "DB", "GB", "S"), ("B", "DB", "GB", "S"), ("A", "DA", "GA", "S")]


def test_interdigitated_columns():
    columns, _ = nets("DAABBAABBD")
    assert columns == ["S", "S", "DA", "S", "DB", "S", "DA", "S", "DB", "S", "S"]


def test_end_dummies_are_shorted_to_the_net_they_share():
    for pattern in ("DABBAD", "DDAABBDD", "DAABBD"):
        columns, fingers = nets(pattern)
        for finger in fingers:
            if finger.dummy:
                assert finger.gate == "VSS" and finger.body == "VSS"
                assert finger.drain == finger.source
                assert finger.drain in (columns[finger.index], columns[finger.index + 1])
        assert fingers[0].drain == columns[1]
        assert fingers[-1].drain == columns[-2]


def test_every_device_finger_has_one_drain_and_one_source():
    for pattern in ("ABBA", "AABB", "ABBAABBA", "AABBAABBAABB", "A", "AB", "AA"):
        columns, fingers = nets(pattern)
        for finger in fingers:
            sides = {columns[finger.index], columns[finger.index + 1]}
            assert sides == {"S", DRAINS[finger.device]}, pattern


@pytest.mark.parametrize("pattern", ["ABAB", "DABABD", "AAAB", "BAAA"])
def test_fingers_that_cannot_share_diffusion_fail(pattern):
    with pytest.raises(LayoutError, match="both sides"):
        nets(pattern)


@pytest.mark.parametrize("pattern, words", [
    ("", "empty"),
    ("DDDD", "no device"),
    ("DAXBD", "letter 'X'"),
    ("DABDBAD", "dummies stand only at the ends"),
    ("ABCCBA", "at most two devices"),
])
def test_bad_patterns_fail_with_the_reason(pattern, words):
    with pytest.raises(LayoutError, match=words):
        check_parameters(pattern, "nfet_01v8", 1000, 150)


@pytest.mark.parametrize("width, length, flavour, words", [
    (415, 150, "nfet_01v8", r"W = 0.415 um .*difftap.2"),
    (1002, 150, "nfet_01v8", "off the 0.005 um grid"),
    (1000, 145, "nfet_01v8", r"L = 0.145 um .*poly.1a"),
    (1000, 300, "pfet_01v8_lvt", r"L = 0.3 um .* pfet_01v8_lvt"),
    (1000, 150, "nokit_fet", "flavour 'nokit_fet'"),
])
def test_sizes_outside_the_rules_fail(width, length, flavour, words):
    with pytest.raises(LayoutError, match=words):
        check_parameters("DABBAD", flavour, width, length)


def test_limits_themselves_pass():
    check_parameters("DABBAD", "nfet_01v8", 420, 150)
    check_parameters("DABBAD", "pfet_01v8_lvt", 420, 350)


def test_device_without_nets_fails():
    with pytest.raises(LayoutError, match="device B has no drain"):
        assign_nets("ABBA", {"A": "DA"}, GATES, "S", "VSS")


def test_row_labels_every_net_once():
    cell = Cell("row")
    row = draw_row(cell, "DABBAD", "nfet_01v8", 1000, 150, DRAINS, GATES, "S")
    assert sorted(label.text for label in cell.labels) == ["DA", "DB", "GA", "GB", "S", "VSS"]
    assert set(row.pins) == {"DA", "DB", "GA", "GB", "S", "VSS"}
    for label in cell.labels:
        assert label.rect in cell.layers(label.layer)


def test_pmos_row_sits_in_an_nwell_with_an_ntap():
    cell = Cell("row")
    row = draw_row(cell, "DAABBD", "pfet_01v8", 1000, 500, DRAINS, GATES, "S")
    well = cell.layers("nwell")
    assert len(well) == 1
    for layer in ("pdiff", "nsd"):
        for rect in cell.layers(layer):
            assert well[0].x1 <= rect.x1 - 180 and rect.x2 + 180 <= well[0].x2
            assert well[0].y1 <= rect.y1 - 180 and rect.y2 + 180 <= well[0].y2
    assert {finger.body for finger in row.fingers} == {"VDD"}


def test_tap_reach_just_inside_and_just_past_latch_up_rule():
    # the tap contact centres sit 1.51 + 0.12 + 0.085 um below the diffusion
    inside = 15000 - 1715
    draw_row(Cell("row"), "DABBAD", "nfet_01v8", inside, 1000, DRAINS, GATES, "S")
    with pytest.raises(LayoutError, match=r"W = 13.29 um .*LU.2"):
        draw_row(Cell("row"), "DABBAD", "nfet_01v8", inside + 5, 1000, DRAINS, GATES, "S")
    with pytest.raises(LayoutError, match="LU.2"):
        draw_row(Cell("row"), "DAABBD", "pfet_01v8", inside + 5, 1000, DRAINS, GATES, "S")


@pytest.mark.parametrize("length", [150, 155, 505, 1000, 1005])
def test_every_shape_is_on_the_grid(length):
    cell = Cell("row")
    draw_row(cell, "DAABBD", "nfet_01v8", 1005, length, DRAINS, GATES, "S")
    for shape in cell.shapes:
        rect = shape.rect
        assert all(value % 5 == 0 for value in (rect.x1, rect.y1, rect.x2, rect.y2)), (shape.layer, rect)
