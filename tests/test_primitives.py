import re
from dataclasses import replace

import pytest

from rombic import primitives
from rombic import rules as R
from rombic.primitives import (cascode_stack, current_mirror, guard_ring, mim_array, nwell_ring, poly_resistor,
                               ptap_ring, transmission_gate)
from rombic.primitives.base import Device
from rombic.ring import draw_ring, ring_width, smallest_side
from rombic.row import DUMMY, LayoutError
from rombic.tcl import Cell, Rect
from tests.cases.cells import builds_nothing, centres, instances

ALL = primitives.cells()
ROWS = {name: entry for name, entry in ALL.items() if entry[0] not in (mim_array, poly_resistor)}
NEW = {name: entry for name, entry in ALL.items()
       if entry[0] in (current_mirror, cascode_stack, ptap_ring, nwell_ring, transmission_gate)}
RINGS = {name: entry for name, entry in NEW.items() if entry[0] in (ptap_ring, nwell_ring)}


def on_grid(cell):
    return all(value % R.GRID == 0 for shape in cell.shapes
               for value in (shape.rect.x1, shape.rect.y1, shape.rect.x2, shape.rect.y2))


def test_library_holds_every_set():
    assert len(NEW) == 17
    for kind, count in (("current_mirror", 4), ("cascode_stack", 4), ("ptap_ring", 3), ("nwell_ring", 3),
                        ("transmission_gate", 3)):
        assert [name for name in NEW if name.startswith(kind)] == [f"{kind}_{index}" for index in range(1, count + 1)]


def test_fourth_mirror_and_cascode_repeat_their_unit_and_one_is_pmos():
    mirror = current_mirror.PARAMETER_SETS["current_mirror_4"]
    stack = cascode_stack.PARAMETER_SETS["cascode_stack_4"]
    assert mirror.m == stack.m == 2
    assert {mirror.flavour[:4], stack.lower.flavour[:4]} == {"nfet", "pfet"}


@pytest.mark.parametrize("name", sorted(ROWS))
def test_netlist_is_the_drawn_rows(name):
    module, parameters = ROWS[name]
    built = module.build(name, parameters)
    fingers = [finger for row in built.rows for finger in row.fingers]
    models = [row.model for row in built.rows for _ in row.fingers]
    lines = instances(built.netlist)
    assert len(lines) == len(fingers) > 0
    for line, finger, model in zip(lines, fingers, models):
        assert line[1:6] == [finger.drain, finger.gate, finger.source, finger.body, model]
    assert not re.search(r"\bm\s*=", built.netlist)
    assert f".subckt {name} {' '.join(built.ports)}" in built.netlist
    for row in built.rows:
        assert row.pattern.startswith(DUMMY) and row.pattern.endswith(DUMMY)
    assert on_grid(built.cell)
    assert {label.text for label in built.cell.labels} == set(built.ports)


@pytest.mark.parametrize("name", sorted(n for n in NEW if n.startswith("current_mirror")))
def test_mirror_row_holds_the_ratio_about_one_centre(name):
    parameters = NEW[name][1]
    row = current_mirror.build(name, parameters).row
    core = row.pattern.strip(DUMMY)
    assert core.count("B") == parameters.ratio * core.count("A") == parameters.ratio * parameters.fingers * parameters.m
    centre = centres(core)
    assert centre["A"] == centre["B"]


def test_mirror_sets_are_those_the_issue_asks_for():
    sets = current_mirror.PARAMETER_SETS
    first = sets["current_mirror_1"]
    assert first.flavour.startswith("nfet") and first.ratio == 4 and first.l >= 2
    assert sets["current_mirror_2"].flavour.startswith("pfet")
    assert sets["current_mirror_3"].ratio == 1


@pytest.mark.parametrize("change, words", [
    ({"ratio": 2.5}, "ratio = 2.5: must be a whole number"),
    ({"ratio": 0}, "ratio = 0"),
    ({"fingers": 1, "ratio": 3}, "output's 3 fingers cannot split evenly"),
    ({"l": 0.1}, "L = 0.1 um"),
    ({"flavour": "nokit_nfet"}, "flavour 'nokit_nfet'"),
])
def test_bad_mirror_stops_and_writes_nothing(tmp_path, monkeypatch, change, words):
    name = "current_mirror_1"
    parameters = replace(current_mirror.PARAMETER_SETS[name], **change)
    builds_nothing(tmp_path, monkeypatch, current_mirror, name, parameters, f"{name}: .*{words}")


def test_mirror_of_an_odd_ratio_splits_when_fingers_are_even():
    assert current_mirror.unit_pattern(2, 3) == "BBBAABBB"


@pytest.mark.parametrize("name", sorted(n for n in NEW if n.startswith("cascode_stack")))
def test_cascode_devices_share_the_middle_node(name):
    parameters = NEW[name][1]
    lower, upper = cascode_stack.build(name, parameters).rows
    active = [finger for finger in lower.fingers if finger.gate == "GL"]
    assert {(finger.drain, finger.source) for finger in active} == {("MID", "S")}
    assert len(active) == parameters.lower.fingers * parameters.m
    active = [finger for finger in upper.fingers if finger.gate == "GU"]
    assert {(finger.drain, finger.source) for finger in active} == {("D", "MID")}
    assert len(active) == parameters.upper.fingers * parameters.m
    assert (lower.width, lower.length) == (round(parameters.lower.w * 1000), round(parameters.lower.l * 1000))
    assert (upper.width, upper.length) == (round(parameters.upper.w * 1000), round(parameters.upper.l * 1000))


def test_cascode_sets_hold_both_types_and_their_own_sizes():
    sets = cascode_stack.PARAMETER_SETS.values()
    assert {each.lower.flavour[:4] for each in sets} == {"nfet", "pfet"}
    assert all((each.lower.w, each.lower.l) != (each.upper.w, each.upper.l) for each in sets)


@pytest.mark.parametrize("change, words", [
    ({"upper": Device("pfet_01v8", w=2.0, l=0.5, fingers=4)}, "opposite types"),
    ({"lower": Device("nfet_01v8", w=2.0, l=2.0, fingers=0)}, "lower fingers = 0"),
    ({"upper": Device("nokit_nfet", w=2.0, l=0.5, fingers=4)}, "upper flavour 'nokit_nfet'"),
    ({"m": 1.5}, "m = 1.5"),
])
def test_bad_cascode_stops_and_writes_nothing(tmp_path, monkeypatch, change, words):
    name = "cascode_stack_1"
    parameters = replace(cascode_stack.PARAMETER_SETS[name], **change)
    builds_nothing(tmp_path, monkeypatch, cascode_stack, name, parameters, f"{name}: .*{words}")


def ring_box(cell, inner, tap):
    """The opening of the ring: the tap drawn in cell that the enclosed cell does not hold."""
    own = list(inner.layers(tap)) if inner else []
    strips = [rect for rect in cell.layers(tap) if rect not in own]
    assert len(strips) == 4
    bottom, top, left, right = strips
    return bottom, top, left, right


@pytest.mark.parametrize("name", sorted(RINGS))
def test_ring_is_closed_and_clear_of_what_it_holds(name):
    module, parameters = RINGS[name]
    tap, contact = ("psd", "psc") if module is ptap_ring else ("nsd", "nsc")
    inner = guard_ring.inner_primitive(parameters.inside).cell
    cell = module.build(name, parameters).cell
    bottom, top, left, right = ring_box(cell, inner, tap)

    # the four sides meet: left and right run from the bottom strip to the top strip
    assert bottom.x1 == top.x1 == left.x1 and bottom.x2 == top.x2 == right.x2
    assert left.y1 == right.y1 == bottom.y2 and left.y2 == right.y2 == top.y1
    opening = Rect(left.x2, bottom.y2, right.x1, top.y1)

    # every side carries contacts, li and metal1
    for strip in (bottom, top, left, right):
        assert any(strip.x1 <= c.x1 and c.x2 <= strip.x2 and strip.y1 <= c.y1 and c.y2 <= strip.y2
                   for c in cell.layers(contact))
        assert strip in cell.layers("locali") and strip in cell.layers("metal1")

    # the enclosed cell keeps the clearance on all four sides
    least = inner.bbox().grow(R.RING_CLEARANCE)
    assert opening.x1 <= least.x1 and opening.y1 <= least.y1
    assert opening.x2 >= least.x2 and opening.y2 >= least.y2
    if parameters.width is not None:
        assert (opening.width, opening.height) == (round(parameters.width * 1000), round(parameters.height * 1000))
    if module is nwell_ring:
        well = cell.layers("nwell")[-1]
        assert well.x1 < bottom.x1 and well.x2 > bottom.x2 and well.y1 < bottom.y1 and well.y2 > top.y2


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_at_its_smallest_box_and_one_grid_under(kind):
    least = smallest_side()
    ring = draw_ring(Cell("probe"), Rect(0, 0, least, least), kind)
    assert ring.box.width == least
    with pytest.raises(LayoutError, match="needs for one contact"):
        draw_ring(Cell("probe"), Rect(0, 0, least - R.GRID, least), kind)
    with pytest.raises(LayoutError, match="needs for one contact"):
        draw_ring(Cell("probe"), Rect(0, 0, least, least - R.GRID), kind)


@pytest.mark.parametrize("change, words", [
    ({"width": 0.2, "height": 0.2, "inside": None}, "needs for one contact"),
    ({"width": 2.0, "height": 2.0}, "cannot hold"),
    ({"width": 8.0, "height": None}, "needs both width and height"),
    ({"width": None}, "needs both width and height"),
    ({"width": None, "height": None, "inside": None}, "needs a box"),
    ({"inside": "ptap_ring_2"}, "is a ring"),
    ({"inside": "nokit_cell"}, "not a primitive cell"),
    ({"contacts": 0}, "at least one row of contacts"),
    ({"width": 8.0025}, "off the 0.005 um grid"),
])
def test_bad_ring_stops_and_writes_nothing(tmp_path, monkeypatch, change, words):
    name = "ptap_ring_1"
    parameters = replace(ptap_ring.PARAMETER_SETS[name], **change)
    builds_nothing(tmp_path, monkeypatch, ptap_ring, name, parameters, f"{name}: .*{words}")


def test_ring_box_one_grid_under_its_contents_stops(tmp_path, monkeypatch):
    name = "ptap_ring_1"
    parameters = ptap_ring.PARAMETER_SETS[name]
    least = guard_ring.inner_primitive(parameters.inside).cell.bbox().grow(R.RING_CLEARANCE)
    fits = replace(parameters, width=least.width / 1000, height=least.height / 1000)
    ptap_ring.build(name, fits)
    short = replace(fits, width=(least.width - R.GRID) / 1000)
    builds_nothing(tmp_path, monkeypatch, ptap_ring, name, short, "cannot hold")


@pytest.mark.parametrize("name", ["current_mirror_1", "current_mirror_2", "cascode_stack_1", "cascode_stack_2",
                                  "transmission_gate_1", "transmission_gate_3"])
def test_m_repeats_the_unit(name):
    module, parameters = NEW[name]
    single = module.build(name, parameters)
    double = module.build(name, replace(parameters, m=2))
    for one, two in zip(single.rows, double.rows):
        core_one, core_two = one.pattern.strip(DUMMY), two.pattern.strip(DUMMY)
        assert core_two == core_one * 2
    assert len(instances(double.netlist)) == sum(len(row.pattern) for row in double.rows)
    assert on_grid(double.cell)
    if module is current_mirror:
        centre = centres(double.row.pattern.strip(DUMMY))
        assert centre["A"] == centre["B"]


SWITCHES = {name: entry for name, entry in NEW.items() if entry[0] is transmission_gate}


def sides_of(device, parameters):
    return ("CK", "VSS", "ndiff") if device is parameters.nfet else ("CKB", "VDD", "pdiff")


@pytest.mark.parametrize("name", sorted(SWITCHES))
def test_switch_rows_alternate_a_and_b_under_their_own_gates(name):
    parameters = SWITCHES[name][1]
    built = transmission_gate.build(name, parameters)
    assert built.ports == ["A", "B", "CK", "CKB", "VDD", "VSS"]
    for row, device in zip(built.rows, (parameters.nfet, parameters.pfet)):
        gate, rail, _ = sides_of(device, parameters)
        assert row.flavour == device.flavour
        assert (row.width, row.length) == (round(device.w * 1000), round(device.l * 1000))
        active = [finger for finger in row.fingers if not finger.dummy]
        assert len(active) == device.fingers * parameters.m
        assert {(finger.drain, finger.gate, finger.source) for finger in active} == {("B", gate, "A")}
        assert {finger.body for finger in row.fingers} == {rail}
        core = row.columns[parameters.dummies:len(row.columns) - parameters.dummies]
        assert core == ["AB"[index % 2] for index in range(len(core))]
    for label in built.cell.labels:
        assert built.pins[label.text] == (label.layer, label.rect)
        assert label.layer in ("metal1", "metal2")


def closed_ring(cell, tap):
    """The opening of the ring drawn last on a tap layer, after checking that its four sides meet."""
    bottom, top, left, right = cell.layers(tap)[-4:]
    assert bottom.x1 == top.x1 == left.x1 and bottom.x2 == top.x2 == right.x2
    assert left.y1 == right.y1 == bottom.y2 and left.y2 == right.y2 == top.y1
    assert left.width == ring_width(1)
    return Rect(left.x2, bottom.y2, right.x1, top.y1)


def inside(rect, box):
    return box.x1 <= rect.x1 and rect.x2 <= box.x2 and box.y1 <= rect.y1 and rect.y2 <= box.y2


@pytest.mark.parametrize("name", sorted(SWITCHES))
def test_switch_rows_sit_in_their_own_rings_joined_on_metal2(name):
    parameters = SWITCHES[name][1]
    built = transmission_gate.build(name, parameters)
    cell = built.cell
    nfet, pfet = built.rows
    openings = {"nfet": closed_ring(cell, "psd"), "pfet": closed_ring(cell, "nsd")}

    # each row's diffusion, gate pad and tracks keep the clearance inside its ring, its rail tied to it
    for place, row in (("nfet", nfet), ("pfet", pfet)):
        opening = openings[place]
        device = getattr(parameters, place)
        gate, rail, diffusion = sides_of(device, parameters)
        held = cell.layers(diffusion) + [row.gate_pads[gate], row.rail, *row.tracks.values()]
        assert all(inside(rect.grow(R.RING_CLEARANCE), opening) for rect in held)
        assert Rect(opening.x1, row.rail.y1, row.rail.x1, row.rail.y2) in cell.layers("metal1")
        assert built.pins[rail] == ("metal1", row.rail)

    # the n-tap ring's well stands clear of the p-tap ring and covers the pfet row's own well
    well = cell.layers("nwell")[-1]
    assert well.x1 - (openings["nfet"].x2 + ring_width(1)) >= R.PTAP_NWELL_SPACE
    assert inside(pfet.well, well)

    # A and B each run on one metal2 bar from track to track, over both rings
    for net in ("A", "B"):
        layer, bar = built.pins[net]
        assert layer == "metal2"
        assert bar == nfet.tracks[net].union(pfet.tracks[net])
        assert (nfet.tracks[net].y1, nfet.tracks[net].y2) == (pfet.tracks[net].y1, pfet.tracks[net].y2)
        assert bar.x1 < openings["nfet"].x2 and openings["pfet"].x1 < bar.x2


def test_switch_sets_are_two_regular_sizes_and_one_low_threshold():
    sets = transmission_gate.PARAMETER_SETS
    first, second, third = (sets[f"transmission_gate_{index}"] for index in (1, 2, 3))
    for regular in (first, second):
        assert (regular.nfet.flavour, regular.pfet.flavour) == ("nfet_01v8", "pfet_01v8")
    widths = [(each.nfet.w * each.nfet.fingers * each.m, each.pfet.w * each.pfet.fingers * each.m)
              for each in (first, second)]
    assert widths[0][0] < widths[1][0] and widths[0][1] < widths[1][1]
    assert third.nfet.flavour == "nfet_01v8_lvt"
    assert third.pfet.flavour == "pfet_01v8_lvt" and third.pfet.l >= 0.35
    assert all(2 <= device.w <= 5 for each in sets.values() for device in (each.nfet, each.pfet))


@pytest.mark.parametrize("change, words", [
    ({"nfet": Device("nokit_nfet", w=2.0, l=0.15, fingers=2)}, "nfet flavour 'nokit_nfet' is not one of"),
    ({"pfet": Device("nokit_pfet", w=4.0, l=0.15, fingers=2)}, "pfet flavour 'nokit_pfet' is not one of"),
    ({"pfet": Device("nfet_01v8", w=4.0, l=0.15, fingers=2)}, "pfet flavour 'nfet_01v8' is of the other type"),
    ({"nfet": Device("pfet_01v8_lvt", w=2.0, l=0.35, fingers=2)}, "nfet flavour 'pfet_01v8_lvt' is of the other type"),
    ({"pfet": Device("pfet_01v8_lvt", w=4.0, l=0.3, fingers=2)}, "pfet L = 0.3 um is under the 0.35 um"),
    ({"nfet": Device("nfet_01v8", w=0.3, l=0.15, fingers=2)}, "nfet W = 0.3 um is under the minimum"),
    ({"pfet": Device("pfet_01v8", w=4.0025, l=0.15, fingers=2)}, "pfet W = 4.0025 um is off the 0.005 um grid"),
    ({"nfet": Device("nfet_01v8", w=16.0, l=0.15, fingers=2)}, "nfet W = 16.0 um puts the far edge"),
    ({"pfet": Device("pfet_01v8", w=4.0, l=0.15, fingers=0)}, "pfet fingers = 0"),
    ({"m": 0}, "m = 0"),
    ({"dummies": -1}, "dummies = -1"),
])
def test_bad_switch_stops_before_drawing_and_writes_nothing(tmp_path, monkeypatch, change, words):
    name = "transmission_gate_1"
    parameters = replace(transmission_gate.PARAMETER_SETS[name], **change)
    drawn = []
    with monkeypatch.context() as patch:
        patch.setattr(transmission_gate, "draw_row", lambda *args, **kwargs: drawn.append(args))
        with pytest.raises(LayoutError, match=words):
            transmission_gate.build(name, parameters)
    assert drawn == []
    builds_nothing(tmp_path, monkeypatch, transmission_gate, name, parameters, f"{name}: .*{words}")
