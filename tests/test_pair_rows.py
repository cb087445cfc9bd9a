from dataclasses import replace
from fractions import Fraction
from pathlib import Path

import pytest

from rombic import build, row
from rombic.blocks import ota as block
from rombic.checks import centroid, symmetry
from rombic.checks.centroid import connect_nets, drawn, read_layout
from rombic.primitives import common_centroid_pair, interdigitated_pair
from rombic.primitives.common_centroid_pair import MIRRORED, PARAMETER_SETS
from rombic.tcl import script
from tests.cases.cells import builds_nothing, centres, instances

CASES = Path(__file__).parent / "cases" / "one_row"
SIDES = [("DA", "GA"), ("DB", "GB")]
SHARE = "common_centroid_pair_5"

# the fifth set in both units: the OTA's share, and the same devices in ABBA units
TWO_ROW = {
    "mirrored": PARAMETER_SETS[SHARE],
    "abba": replace(PARAMETER_SETS[SHARE], unit="ABBA"),
}


def two_row(unit):
    return common_centroid_pair.build(f"rows_{unit}", TWO_ROW[unit])


def written(tmp_path, name, built):
    return build.write(name, built.cell, built.netlist, tmp_path / "build")


# the drawn rows

def test_share_draws_half_of_its_units_in_each_row():
    built = common_centroid_pair.build(SHARE, PARAMETER_SETS[SHARE])
    assert [row.pattern for row in built.rows] == ["D" + MIRRORED * 2 + "D"] * 2
    drawn_fingers = "".join(row.pattern for row in built.rows)
    assert drawn_fingers.count("A") == drawn_fingers.count("B") == 16
    assert drawn_fingers.count("D") == 4


def test_abba_pair_puts_baab_above_it():
    built = two_row("abba")
    lower, upper = (row.pattern for row in built.rows)
    assert lower == "D" + "ABBA" * 4 + "D"
    assert upper == "D" + "BAAB" * 4 + "D"
    for core in (lower.strip("D"), upper.strip("D")):
        assert centres(core)["A"] == centres(core)["B"]


@pytest.mark.parametrize("unit", sorted(TWO_ROW))
def test_two_row_pair_keeps_the_ports_and_labels_of_one_row(unit):
    built = two_row(unit)
    one = common_centroid_pair.build("one", replace(TWO_ROW[unit], rows=1))
    assert built.ports == one.ports == ["DA", "DB", "GA", "GB", "S", "VDD"]
    assert sorted(label.text for label in built.cell.labels) == sorted(one.ports)
    for label in built.cell.labels:
        assert label.layer == one.pins[label.text][0]
        assert label.rect in built.cell.layers(label.layer)


@pytest.mark.parametrize("unit", sorted(TWO_ROW))
def test_both_rows_take_one_order_of_buses_and_tracks(unit):
    lower, upper = two_row(unit).rows
    rise = upper.rail.y1 - lower.rail.y1
    assert rise > 0
    for net in ("GA", "GB"):
        assert upper.gate_pads[net] == lower.gate_pads[net].shift(0, rise)
    for net in ("S", "DA", "DB"):
        assert upper.tracks[net].y1 - lower.tracks[net].y1 == rise
    assert lower.gate_pads["GA"].y1 > 0 > lower.gate_pads["GB"].y2


# the netlist

@pytest.mark.parametrize("unit", sorted(TWO_ROW))
def test_netlist_has_one_device_per_finger_of_both_rows(unit):
    built = two_row(unit)
    devices = instances(built.netlist)
    fingers = [finger for row in built.rows for finger in row.fingers]
    assert len(devices) == len(fingers) == 36
    junctions = [junction for row in built.rows for junction in row.junctions]
    for words, finger, junction in zip(devices, fingers, junctions):
        assert words[1:5] == [finger.drain, finger.gate, finger.source, finger.body]
        assert f"ad={junction.drain_area / 1e6:.6g}" in words
        assert f"ps={junction.source_perimeter / 1000:g}" in words
    assert " m=" not in built.netlist


# one-row cells as they were, but for the wider gate-bus locali

def box_um(line):
    return tuple(round(float(word.removesuffix("um")) * 1000) for word in line.split()[1:])


def grown_locali(old_lines, new_lines):
    """The pad buses whose locali box alone changed, each checked to have grown by the row engine's two
    widths, one towards its diffusion and one away from it; any other change fails."""
    assert len(old_lines) == len(new_lines)
    grown = 0
    for index, (old, new) in enumerate(zip(old_lines, new_lines)):
        if old == new or old.startswith("gds write"):
            continue
        assert old.startswith("box ") and new.startswith("box "), f"line {index + 1} changed: {old!r} to {new!r}"
        assert old_lines[index + 1] == new_lines[index + 1] == "paint locali"
        (ox1, oy1, ox2, oy2), (nx1, ny1, nx2, ny2) = box_um(old), box_um(new)
        assert (nx1, nx2) == (ox1, ox2)
        assert (oy1 - ny1, ny2 - oy2) in ((row.BUS_LI_INWARD, row.BUS_LI_OUTWARD),
                                          (row.BUS_LI_OUTWARD, row.BUS_LI_INWARD))
        grown += 1
    return grown


@pytest.mark.parametrize("name, buses", [("common_centroid_pair_1", 1), ("common_centroid_pair_4", 2)])
@pytest.mark.parametrize("rows", [None, 1])
def test_one_row_cell_differs_from_its_earlier_form_only_in_its_wider_bus_locali(name, buses, rows):
    parameters = PARAMETER_SETS[name] if rows is None else replace(PARAMETER_SETS[name], rows=rows)
    built = common_centroid_pair.build(name, parameters)
    old = (CASES / f"{name}.tcl").read_text().splitlines()
    assert grown_locali(old, script(built.cell, f"build/gds/{name}.gds").splitlines()) == buses
    assert built.netlist == (CASES / f"{name}.spice").read_text()


def test_a_bus_grown_by_other_widths_is_refused():
    old = ["box 1.755um 5.420um 23.625um 5.590um", "paint locali"]
    assert grown_locali(old, ["box 1.755um 5.190um 23.625um 5.710um", "paint locali"]) == 1
    with pytest.raises(AssertionError):
        grown_locali(old, ["box 1.755um 5.195um 23.625um 5.710um", "paint locali"])
    with pytest.raises(AssertionError):
        grown_locali(old, ["box 1.755um 5.190um 23.630um 5.710um", "paint locali"])
    with pytest.raises(AssertionError):
        grown_locali(["box 1.755um 5.420um 23.625um 5.590um", "paint metal1"],
                     ["box 1.755um 5.190um 23.625um 5.710um", "paint metal1"])


# bad rows

@pytest.mark.parametrize("module, name, change, words", [
    (common_centroid_pair, "common_centroid_pair_1", {"rows": 0}, "rows = 0"),
    (common_centroid_pair, "common_centroid_pair_1", {"rows": 3}, "rows = 3"),
    (common_centroid_pair, "common_centroid_pair_1", {"rows": -2}, "rows = -2"),
    (common_centroid_pair, "common_centroid_pair_1", {"rows": "2"}, "rows = '2'"),
    (common_centroid_pair, "common_centroid_pair_1", {"rows": 2.0}, "rows = 2.0"),
    (common_centroid_pair, "common_centroid_pair_1", {"rows": True}, "rows = True"),
    (common_centroid_pair, "common_centroid_pair_2", {"rows": 2}, "rows = 2 .*ABBA units.* has 1$"),
    (common_centroid_pair, "common_centroid_pair_1", {"rows": 2, "fingers": 6}, "rows = 2 .*ABBA units.* has 3$"),
    (common_centroid_pair, "common_centroid_pair_4", {"rows": 2, "fingers": 4}, "rows = 2 .*AABBBBAA units.* has 1$"),
    (common_centroid_pair, "common_centroid_pair_4", {"rows": 2, "fingers": 12}, "rows = 2 .*AABBBBAA units.* has 3$"),
    (interdigitated_pair, "interdigitated_pair_1", {"rows": 2}, "rows = 2: an interdigitated pair"),
    (common_centroid_pair, "common_centroid_pair_5", {"gate_exits": "opposite"}, "a pair in two rows joins its gates"),
    (common_centroid_pair, "common_centroid_pair_6", {"rows": 2, "fingers": 8}, "a pair in two rows joins its gates"),
])
def test_bad_rows_stop_and_write_nothing(tmp_path, monkeypatch, module, name, change, words):
    builds_nothing(tmp_path, monkeypatch, module, name, replace(module.PARAMETER_SETS[name], **change), words)


def test_uneven_units_still_split_with_m():
    parameters = replace(PARAMETER_SETS["common_centroid_pair_2"], m=2, rows=2)
    built = common_centroid_pair.build("split", parameters)
    assert [row.pattern for row in built.rows] == ["DABBAD", "DBAABD"]


# the layout checks on written two-row cells

@pytest.mark.parametrize("unit, columns", [("mirrored", 8), ("abba", 11)])
def test_centroid_and_symmetry_checks_pass_a_two_row_pair(tmp_path, unit, columns):
    built = two_row(unit)
    gds = written(tmp_path, f"rows_{unit}", built)
    lines, failures = centroid.check_cell(f"rows_{unit}", "common_centroid",
                                          tuple(built.row.device_nets().values()), gds)
    print("\n".join(lines))
    assert failures == []
    assert lines[-1].endswith("dx +0.0000 um  dy +0.0000 um")

    # the devices lie in both rows, so their centroid is between the rows' middles
    lower, upper = built.rows
    middle = (lower.width / 2 + (upper.rail.y1 - lower.rail.y1) + lower.width / 2) / 2 / 1000
    assert f"y {middle:10.4f} um" in lines[1] and f"y {middle:10.4f} um" in lines[2]

    first, second = symmetry.measure(gds, SIDES)
    print("\n".join(symmetry.report(f"rows_{unit}", (first, second))))
    assert first.columns == second.columns == columns
    assert symmetry.differences(first, second) == []


@pytest.mark.parametrize("unit", sorted(TWO_ROW))
def test_both_drains_carry_equal_metal2(tmp_path, unit):
    layout, top = read_layout(written(tmp_path, f"rows_{unit}", two_row(unit)))
    netlist, layers = connect_nets(layout, top)
    areas = symmetry.areas_by_net(netlist, layers["met2"], drawn(layout, top, "met2"), Fraction(str(layout.dbu)))
    assert areas["DA"] == areas["DB"]
    assert areas["GA"] == areas["GB"]


def test_symmetry_check_finds_abba_in_both_rows_unequal(tmp_path, monkeypatch):
    monkeypatch.setitem(common_centroid_pair.UPPER_UNITS, "ABBA", "ABBA")
    first, second = symmetry.measure(written(tmp_path, "rows_abba", two_row("abba")), SIDES)
    assert (first.columns, second.columns) == (14, 8)
    assert len(symmetry.differences(first, second)) == 2


def test_centroid_check_finds_an_upper_row_that_breaks_the_centroid(tmp_path, monkeypatch):
    monkeypatch.setitem(common_centroid_pair.UPPER_UNITS, "ABBA", "AABB")
    built = two_row("abba")
    lines, failures = centroid.check_cell("rows_abba", "common_centroid", tuple(built.row.device_nets().values()),
                                          written(tmp_path, "rows_abba", built))
    assert len(failures) == 1 and "in x" in failures[0]


# a one-row pair whose gates leave at opposite ends

def test_centroid_and_symmetry_checks_pass_the_pair_leaving_at_both_ends(tmp_path):
    name = "common_centroid_pair_6"
    built = common_centroid_pair.build(name, PARAMETER_SETS[name])
    gds = written(tmp_path, name, built)
    lines, failures = centroid.check_cell(name, "common_centroid", tuple(built.row.device_nets().values()), gds)
    print("\n".join(lines))
    assert failures == []

    first, second = symmetry.measure(gds, SIDES)
    print("\n".join(symmetry.report(name, (first, second))))
    assert first.columns == second.columns == 2
    assert first.gate_metal == second.gate_metal > 0
    assert symmetry.differences(first, second) == []


# the sizing file

def test_sizing_entry_passes_rows_to_the_pair():
    entry = dict(block.load()["cell"]["share"])
    assert block.parameters(entry)[1].rows == 2
    entry.pop("rows")
    assert block.parameters(entry)[1].rows == 1
    module, parameters = block.parameters(entry | {"rows": 2})
    assert module is common_centroid_pair and parameters.rows == 2


def sizing_with(tmp_path, cell, line, key="rows"):
    """The committed sizing file with line in place of the cell's line of key, or added to the cell."""
    text = block.SIZING.read_text()
    marker = f"[cell.{cell}]\n"
    assert marker in text
    head, rest = text.split(marker, 1)
    body, sep, tail = rest.partition("\n\n")
    body = "\n".join(entry for entry in body.splitlines() if not entry.startswith(f"{key} = "))
    path = tmp_path / "sizing.toml"
    path.write_text(head + marker + line + "\n" + body + sep + tail)
    return path


def test_committed_sizing_draws_the_share_in_two_rows():
    assert [row.pattern for row in block.cells(block.load())["ota_share"].rows] == ["D" + MIRRORED * 2 + "D"] * 2


def test_sizing_file_without_rows_draws_one_row(tmp_path):
    path = sizing_with(tmp_path, "share", "")
    assert "rows" not in block.load(path)["cell"]["share"]
    assert [row.pattern for row in block.cells(block.load(path))["ota_share"].rows] == ["D" + MIRRORED * 4 + "D"]


@pytest.mark.parametrize("cell, line, words", [
    ("share", "rows = 0", "cell share: rows = 0"),
    ("share", "rows = 3", "cell share: rows = 3"),
    ("share", 'rows = "2"', "cell share: rows = '2'"),
    ("share", "rows = 2.0", "cell share: rows = 2.0"),
    ("share", "rows = true", "cell share: rows = True"),
    ("sense", "rows = 2", "cell sense: rows = 2 needs an even number"),
    ("share", "rowz = 2", "cell share .* has keys"),
    ("tail", "rows = 2", "cell tail .* has keys"),
])
def test_sizing_file_with_bad_rows_fails(tmp_path, cell, line, words):
    with pytest.raises(block.SizingFileError, match=words):
        block.netlist(sizing_with(tmp_path, cell, line))


# the input pair's gate exits

def test_sizing_entry_passes_gate_exits_to_the_pair():
    entry = dict(block.load()["cell"]["pair"])
    assert block.parameters(entry)[1].gate_exits == "opposite"
    entry.pop("gate_exits")
    assert block.parameters(entry)[1].gate_exits == "right"
    assert block.parameters(dict(block.load()["cell"]["share"]))[1].gate_exits == "right"


def test_committed_sizing_brings_the_input_pairs_gates_out_at_opposite_ends():
    built = block.cells(block.load())["ota_pair"]
    diff = built.cell.layers("ndiff")[0]
    upper, lower = built.pins["GA"][1], built.pins["GB"][1]
    assert upper.x1 > diff.x2 and lower.x2 < diff.x1
    assert (upper.x1 + lower.x2, upper.x2 + lower.x1) == (diff.x1 + diff.x2,) * 2


def test_sizing_file_without_gate_exits_draws_the_pads_on_the_right(tmp_path):
    path = sizing_with(tmp_path, "pair", "", key="gate_exits")
    assert "gate_exits" not in block.load(path)["cell"]["pair"]
    built = block.cells(block.load(path))["ota_pair"]
    diff = built.cell.layers("ndiff")[0]
    assert built.pins["GA"][1].x1 == built.pins["GB"][1].x1 > diff.x2


@pytest.mark.parametrize("cell, line, words", [
    ("pair", 'gate_exits = "left"', "cell pair: gate_exits = 'left'"),
    ("pair", "gate_exits = true", "cell pair: gate_exits = True"),
    ("share", 'gate_exits = "opposite"', "cell share: gate_exits = 'opposite': a pair in two rows"),
    ("sense_tails", 'gate_exits = "opposite"', "cell sense_tails: gate_exits = 'opposite': only a row of AABBBBAA"),
    ("pair", 'gate_exit = "opposite"', "cell pair .* has keys"),
    ("tail", 'gate_exits = "opposite"', "cell tail .* has keys"),
])
def test_sizing_file_with_bad_gate_exits_fails(tmp_path, cell, line, words):
    with pytest.raises(block.SizingFileError, match=words):
        block.netlist(sizing_with(tmp_path, cell, line, key="gate_exits"))
