import pytest

from rombic import rules as R
from rombic.row import (OPPOSITE, RIGHT, LayoutError, assign_nets, check_parameters, draw_row, lower_levels,
                        tie_gate_to_track)
from rombic.tcl import Cell, script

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


@pytest.mark.parametrize("pattern, first, second", [
    ("ABAB", "fingers 0 and 1", "fingers 1 and 2"),
    ("DABABD", "fingers 1 and 2", "fingers 2 and 3"),
    ("BBABB", "fingers 2 and 3", "fingers 1 and 2"),
    ("AABAA", "fingers 2 and 3", "fingers 1 and 2"),
])
def test_fingers_that_cannot_share_diffusion_fail(pattern, first, second):
    with pytest.raises(LayoutError, match=f"{first} .*even.* {second} .*odd.*meet on a drain"):
        nets(pattern)


@pytest.mark.parametrize("pattern, columns", [
    # runs of any even length, with the sources outermost where that works
    ("BBBBAABBBB", ["S", "DB", "S", "DB", "S", "DA", "S", "DB", "S", "DB", "S"]),
    ("DBBAABBD", ["S", "S", "DB", "S", "DA", "S", "DB", "S", "S"]),
    # odd outer runs put the drains outermost
    ("BBBAABBB", ["DB", "S", "DB", "S", "DA", "S", "DB", "S", "DB"]),
    ("AAAB", ["DA", "S", "DA", "S", "DB"]),
    ("BAAA", ["DB", "S", "DA", "S", "DA"]),
    ("AAA", ["S", "DA", "S", "DA"]),
])
def test_long_runs_alternate_source_and_drain(pattern, columns):
    found, fingers = nets(pattern)
    assert found == columns
    for finger in fingers:
        if not finger.dummy:
            assert {found[finger.index], found[finger.index + 1]} == {"S", DRAINS[finger.device]}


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


def test_devices_sharing_a_gate_share_one_bus():
    cell = Cell("row")
    row = draw_row(cell, "DBAABD", "nfet_01v8", 1000, 500, {"A": "IN", "B": "OUT"}, {"A": "IN", "B": "IN"},
                   "S", labels=False)
    assert list(row.gate_pads) == ["IN"]
    assert len(cell.layers("pc")) == 4 + 2
    # all four device gates rise to the upper bus, and no lower bus is drawn
    rising = [rect for rect in cell.layers("poly") if rect.y1 == -R.POLY_ENDCAP]
    assert len(rising) == 4
    bottom_bus_y, _, _ = lower_levels()
    assert not [rect for rect in cell.layers("poly") if rect.y1 == bottom_bus_y]
    assert not cell.labels


def test_dummies_stay_on_their_pads_when_there_is_one_bus():
    # with one gate bus, a dummy once fell through to the empty lower bus and floated in LVS
    cell = Cell("row")
    draw_row(cell, "DAAD", "nfet_01v8", 1000, 500, DRAINS, GATES, "S")
    _, dummy_pad_y, _ = lower_levels()
    pads = [rect for rect in cell.layers("poly") if rect.y1 == dummy_pad_y]
    assert len(pads) == 2
    for pad in pads:
        assert any(rect.y1 == pad.y2 and rect.x1 >= pad.x1 and rect.x2 <= pad.x2 for rect in cell.layers("poly"))


def test_gate_tied_to_its_track():
    cell = Cell("row")
    row = draw_row(cell, "DBAABD", "nfet_01v8", 1000, 500, {"A": "IN", "B": "OUT"}, {"A": "IN", "B": "IN"},
                   "S", labels=False)
    before = len(cell.shapes)
    tie_gate_to_track(cell, row, "IN")
    added = cell.shapes[before:]
    assert [shape.layer for shape in added] == ["metal1", "via1", "metal2"]
    riser, via, track = (shape.rect for shape in added)
    pad = row.gate_pads["IN"]
    assert riser.y1 == pad.y1 and riser.x1 == pad.x1 and riser.y2 >= via.y2
    assert track.y1 == row.tracks["IN"].y1 and track.x2 >= via.x2 and track.x1 == row.tracks["IN"].x1


@pytest.mark.parametrize("net, words", [("OUT", "needs both a gate pad and a track"),
                                        ("nokit", "needs both"),
                                        ("GB", "lower gate bus")])
def test_gate_tie_refuses_what_it_cannot_reach(net, words):
    cell = Cell("row")
    drains = {"A": "GB", "B": "OUT"} if net == "GB" else {"A": "IN", "B": "OUT"}
    gates = {"A": "GA", "B": "GB"} if net == "GB" else {"A": "IN", "B": "IN"}
    row = draw_row(cell, "DABBAD", "nfet_01v8", 1000, 500, drains, gates, "S", labels=False)
    with pytest.raises(LayoutError, match=words):
        tie_gate_to_track(cell, row, net)


def test_shifted_row_moves_every_rectangle():
    cell = Cell("row")
    row = draw_row(cell, "DAABBD", "pfet_01v8", 1000, 500, DRAINS, GATES, "S")
    moved = row.shift(10, -20)
    assert moved.rail == row.rail.shift(10, -20) and moved.well == row.well.shift(10, -20)
    assert moved.tracks["DA"] == row.tracks["DA"].shift(10, -20)
    assert moved.gate_pads["GB"] == row.gate_pads["GB"].shift(10, -20)
    assert moved.pins["S"][1] == row.pins["S"][1].shift(10, -20)
    assert moved.fingers == row.fingers


def test_given_order_takes_the_upper_bus_and_the_lower_track():
    row = draw_row(Cell("t"), "DBAABD", "nfet_01v8", 1000, 150, DRAINS, GATES, "S", order="AB")
    natural = draw_row(Cell("t"), "DBAABD", "nfet_01v8", 1000, 150, DRAINS, GATES, "S")
    assert row.gate_pads["GA"].y1 > 0 > row.gate_pads["GB"].y2
    assert row.tracks["S"].y1 < row.tracks["DA"].y1 < row.tracks["DB"].y1
    assert natural.gate_pads["GB"].y1 > 0 and natural.tracks["DB"].y1 < natural.tracks["DA"].y1


@pytest.mark.parametrize("order", ["A", "ABC", "AA", "BC"])
def test_order_that_does_not_name_the_devices_fails(order):
    with pytest.raises(LayoutError, match=f"device order '{order}' does not name its devices AB"):
        draw_row(Cell("t"), "DABBAD", "nfet_01v8", 1000, 150, DRAINS, GATES, "S", order=order)


# gate buses that leave at opposite ends

MIRRORED_ROW = "DAABBBBAAD"


def mirrored_row(exits=OPPOSITE, flavour="nfet_01v8", length=500):
    cell = Cell("row")
    row = draw_row(cell, MIRRORED_ROW, flavour, 1000, length, DRAINS, GATES, "S", mirrored=True, gate_exits=exits)
    return cell, row


def pad_strip(cell, pad):
    """The locali strip that runs to a gate pad's contact."""
    x, y = pad.center
    found = [rect for rect in cell.layers("locali") if rect.x1 <= x <= rect.x2 and rect.y1 <= y <= rect.y2]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("length", [155, 500, 1000])
def test_opposite_exits_put_the_pads_past_both_ends_as_mirror_images(length):
    cell, row = mirrored_row(length=length)
    diff = cell.layers("ndiff")[0]
    upper, lower = row.gate_pads["GA"], row.gate_pads["GB"]
    assert row.pins["GA"] == ("metal1", upper) and row.pins["GB"] == ("metal1", lower)
    assert upper.x1 > diff.x2 and lower.x2 < diff.x1
    assert upper.y1 > 0 > lower.y2

    # reflected about the middle of the diffusion, within the grid
    middle = diff.x1 + diff.x2
    assert abs(upper.x1 + lower.x2 - middle) <= R.GRID and abs(upper.x2 + lower.x1 - middle) <= R.GRID
    assert (upper.width, upper.height) == (lower.width, lower.height)


@pytest.mark.parametrize("length", [155, 500, 1000])
def test_opposite_exits_give_both_buses_equal_locali(length):
    cell, row = mirrored_row(length=length)
    upper, lower = (pad_strip(cell, row.gate_pads[net]) for net in ("GA", "GB"))
    assert (upper.width, upper.height) == (lower.width, lower.height)
    assert upper.width * upper.height == lower.width * lower.height
    diff = cell.layers("ndiff")[0]
    assert abs(upper.x1 + lower.x2 - (diff.x1 + diff.x2)) <= R.GRID


@pytest.mark.parametrize("flavour, tap", [("nfet_01v8", "psd"), ("pfet_01v8", "nsd")])
def test_tap_rail_and_well_reach_under_both_pads(flavour, tap):
    cell, row = mirrored_row(flavour=flavour)
    upper, lower = row.gate_pads["GA"], row.gate_pads["GB"]
    drawn = cell.layers(tap)[0]
    assert (drawn.x1, drawn.x2) == (lower.x1, upper.x2)
    assert row.rail.x1 <= lower.x1 + R.TAP_LICON_ENCLOSURE and row.rail.x2 >= upper.x2 - R.TAP_LICON_ENCLOSURE
    if row.well:
        assert row.well.x1 <= drawn.x1 - R.NWELL_TAP_ENCLOSURE and row.well.x2 >= drawn.x2 + R.NWELL_TAP_ENCLOSURE


@pytest.mark.parametrize("length", [150, 155, 505, 1000, 1005])
def test_opposite_exits_keep_every_shape_on_the_grid(length):
    cell, _ = mirrored_row(length=length)
    for shape in cell.shapes:
        rect = shape.rect
        assert all(value % R.GRID == 0 for value in (rect.x1, rect.y1, rect.x2, rect.y2)), (shape.layer, rect)


def test_opposite_exits_move_only_the_lower_bus_and_the_tap():
    right, _ = mirrored_row(RIGHT)
    opposite, _ = mirrored_row(OPPOSITE)
    before = [(shape.layer, shape.rect) for shape in right.shapes]
    after = [(shape.layer, shape.rect) for shape in opposite.shapes]
    moved = [shape for shape in before if shape not in after]
    # the lower bus's locali, contact and pad, and the tap with its contact, locali, mcon and rail
    assert sorted(layer for layer, _ in moved) == sorted(["locali", "mcon", "metal1", "psd", "psc", "locali",
                                                          "mcon", "metal1"])
    assert len(after) == len(before)


def test_default_exits_draw_the_row_as_before():
    default = Cell("row")
    draw_row(default, MIRRORED_ROW, "nfet_01v8", 1000, 500, DRAINS, GATES, "S", mirrored=True)
    right, _ = mirrored_row(RIGHT)
    assert script(default, "row.gds") == script(right, "row.gds")


@pytest.mark.parametrize("mirrored, gates, exits, words", [
    (False, GATES, OPPOSITE, "opposite ends only from a mirrored row"),
    (True, {"A": "IN", "B": "IN"}, OPPOSITE, "opposite ends only from a mirrored row with two"),
    (True, GATES, "left", "gate_exits = 'left'"),
    (True, GATES, None, "gate_exits = None"),
])
def test_gate_exits_refused_where_they_make_no_sense(mirrored, gates, exits, words):
    cell = Cell("row")
    with pytest.raises(LayoutError, match=words):
        draw_row(cell, MIRRORED_ROW, "nfet_01v8", 1000, 500, DRAINS, gates, "S", mirrored=mirrored, gate_exits=exits)
    assert not cell.shapes
