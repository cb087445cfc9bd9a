from dataclasses import replace
from fractions import Fraction

import klayout.db as db
import pytest

from rombic import build, primitives
from rombic.primitives import current_mirror, mim_array
from rombic import rules as R
from rombic.checks import centroid
from rombic.checks.centroid import CentroidError, check_cell
from tests.cases.centroid_layouts import PITCH, array_row, gates_aabb, gates_abba, mirror, write_array, write_layout

PAIR = (("GA", "DA"), ("GB", "DB"))
MIRROR = (("IN", "OUT"), ("IN", "IN"))


def judge(tmp_path, gates, kind="common_centroid", nets=PAIR, labels=None):
    gds = write_layout(tmp_path / "case.gds", gates, labels)
    return check_cell("case", kind, nets, gds)


def test_limit_is_half_the_contacted_poly_pitch():
    assert R.CONTACTED_POLY_PITCH == 430
    assert centroid.LIMIT == Fraction(215, 1000)


# common centroid: just inside, at and just past the limit, on both axes and in both orders

@pytest.mark.parametrize("offset", [210, 215, -210, -215])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_common_centroid_within_limit_passes(tmp_path, axis, offset):
    shift = {"dx": offset} if axis == "x" else {"dy": offset}
    lines, failures = judge(tmp_path, gates_abba(**shift))
    assert failures == []
    # GA - GB, with B moved
    assert f"d{axis} {-offset / 1000:+.4f} um" in lines[-1]


@pytest.mark.parametrize("offset", [220, -220])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_common_centroid_just_past_limit_fails(tmp_path, axis, offset):
    shift = {"dx": offset} if axis == "x" else {"dy": offset}
    _, failures = judge(tmp_path, gates_abba(**shift))
    assert failures == [f"case: the centroids of GA and GB differ by 0.2200 um in {axis}, "
                        f"over the 0.2150 um limit"]


@pytest.mark.parametrize("dx, dy, axis", [(300, 100, "x"), (100, 300, "y"), (-300, 100, "x"), (100, -300, "y")])
@pytest.mark.parametrize("nets", [PAIR, PAIR[::-1]])
def test_unequal_offsets_fail_on_the_worse_axis_only(tmp_path, dx, dy, axis, nets):
    lines, failures = judge(tmp_path, gates_abba(dx, dy), nets=nets)
    assert len(failures) == 1
    assert f"differ by 0.3000 um in {axis}," in failures[0]
    assert f"{nets[0][0]} and {nets[1][0]}" in failures[0]
    sign = 1 if nets == PAIR[::-1] else -1
    assert f"dx {sign * dx / 1000:+.4f} um  dy {sign * dy / 1000:+.4f} um" in lines[-1]


def test_both_axes_past_the_limit_give_two_failures(tmp_path):
    _, failures = judge(tmp_path, gates_abba(400, -250))
    assert [failure.split(" in ")[1][0] for failure in failures] == ["x", "y"]


# interdigitated: one row, centroids one run of two fingers apart along it

def test_interdigitated_one_run_apart_passes(tmp_path):
    lines, failures = judge(tmp_path, gates_aabb(), kind="interdigitated")
    assert failures == []
    assert "within 2.000 um in x" in lines[0]


def test_interdigitated_just_past_one_run_fails(tmp_path):
    _, failures = judge(tmp_path, gates_aabb(dx=5), kind="interdigitated")
    assert len(failures) == 1 and "2.0050 um in x, over the 2.0000 um limit" in failures[0]


def test_interdigitated_just_past_limit_across_the_row_fails(tmp_path):
    _, failures = judge(tmp_path, gates_aabb(dy=220), kind="interdigitated")
    assert len(failures) == 1 and "0.2200 um in y" in failures[0]
    _, failures = judge(tmp_path, gates_aabb(dy=210), kind="interdigitated")
    assert failures == []


def test_aabb_fails_as_common_centroid(tmp_path):
    _, failures = judge(tmp_path, gates_aabb())
    assert failures == ["case: the centroids of GA and GB differ by 2.0000 um in x, over the 0.2150 um limit"]


# devices that cannot be found

def test_unlabelled_gates_fail(tmp_path):
    with pytest.raises(CentroidError, match="on no labelled net"):
        judge(tmp_path, gates_abba(), labels={})


def test_missing_device_fails(tmp_path):
    gates = [gate for gate in gates_abba() if gate[0] == "GA"]
    with pytest.raises(CentroidError, match="no gate is on the labelled net GB"):
        judge(tmp_path, gates)


def test_gates_on_other_labelled_nets_fail(tmp_path):
    with pytest.raises(CentroidError, match="no gate is on the labelled net GA"):
        judge(tmp_path, gates_abba(), labels={"GA": "GX", "GB": "GB"})


def test_no_gate_at_all_fails(tmp_path):
    with pytest.raises(CentroidError, match="no gate"):
        judge(tmp_path, [])


def label_again(gds, old, new):
    """Put a second text, new, on the first metal1 pad labelled old."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    text_layer = layout.layer(*R.GDS_LABELS["met1"])
    first = next(shape.text for shape in top.shapes(text_layer).each() if shape.text.string == old)
    top.shapes(text_layer).insert(db.Text(new, first.trans))
    layout.write(str(gds))


def test_gate_on_two_labels_fails(tmp_path):
    gds = write_layout(tmp_path / "case.gds", gates_abba())
    label_again(gds, "GA", "GB")
    with pytest.raises(CentroidError, match="one net labelled GA and GB|one net labelled GB and GA"):
        check_cell("case", "common_centroid", PAIR, gds)


def test_unknown_kind_and_wrong_device_count_fail(tmp_path):
    with pytest.raises(CentroidError, match="neither common_centroid nor interdigitated"):
        judge(tmp_path, gates_abba(), kind="mirror")
    with pytest.raises(CentroidError, match="needs two devices"):
        judge(tmp_path, gates_abba(), nets=PAIR[:1])


def test_interdigitated_needs_two_gate_columns(tmp_path):
    with pytest.raises(CentroidError, match="gate pitch cannot be measured"):
        judge(tmp_path, [("GA", 0, 0), ("GB", 0, 2 * PITCH)], kind="interdigitated")


# unreadable files

def test_missing_gds_fails(tmp_path):
    with pytest.raises(CentroidError, match="no such GDS file"):
        check_cell("case", "common_centroid", PAIR, tmp_path / "case.gds")


def test_empty_gds_fails(tmp_path):
    (tmp_path / "case.gds").write_bytes(b"")
    with pytest.raises(CentroidError, match="empty"):
        check_cell("case", "common_centroid", PAIR, tmp_path / "case.gds")


@pytest.mark.parametrize("content", [b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02" + bytes(range(200)),
                                     b"this is not a layout\n" * 20])
def test_garbled_gds_fails(tmp_path, content):
    (tmp_path / "case.gds").write_bytes(content)
    with pytest.raises(CentroidError):
        check_cell("case", "common_centroid", PAIR, tmp_path / "case.gds")


def test_truncated_gds_fails(tmp_path):
    gds = write_layout(tmp_path / "case.gds", gates_abba())
    gds.write_bytes(gds.read_bytes()[:-40])
    with pytest.raises(CentroidError):
        check_cell("case", "common_centroid", PAIR, gds)


# the command

@pytest.fixture
def one_cell(monkeypatch):
    monkeypatch.setattr(primitives, "matched", lambda: {"case": ("common_centroid", PAIR)})


def test_command_passes_and_prints_centroids(tmp_path, one_cell, capsys):
    write_layout(tmp_path / "case.gds", gates_abba(dx=100))
    assert centroid.main(["--gds", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    # gates 0.15 um long at 0, 1.1, 2.1 and 3 um, 1 um wide from 0
    assert "GA       2 gates  x     1.5750 um  y     0.5000 um" in out
    assert "GB       2 gates  x     1.6750 um  y     0.5000 um" in out
    assert "centroid check passed: 1 cells" in out


def test_command_fails_on_a_broken_centroid(tmp_path, one_cell, capsys):
    write_layout(tmp_path / "case.gds", gates_aabb())
    assert centroid.main(["--gds", str(tmp_path)]) == 1
    assert "the centroids of GA and GB differ by 2.0000 um in x" in capsys.readouterr().err


def test_command_fails_on_a_missing_file(tmp_path, one_cell, capsys):
    assert centroid.main(["--gds", str(tmp_path / "nothing")]) == 1
    assert "case: " in capsys.readouterr().err


def test_command_fails_with_no_cells_or_unknown_cells(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(primitives, "matched", lambda: {})
    assert centroid.main(["--gds", str(tmp_path)]) == 1
    assert centroid.main(["--gds", str(tmp_path), "nocell"]) == 1


# the cells come from the generators

def test_matched_cells_come_from_the_generators():
    matched = primitives.matched()
    for index in (1, 2, 3):
        assert matched[f"common_centroid_pair_{index}"] == ("common_centroid", PAIR)
        assert matched[f"interdigitated_pair_{index}"] == ("interdigitated", PAIR)
    for index in (1, 2, 3, 4):
        # the output's fingers come first in the pattern, so OUT is named first
        assert matched[f"current_mirror_{index}"] == ("common_centroid", MIRROR)
    assert matched["mim_array_1"] == (centroid.ARRAY, (("TA", "BA"), ("TB", "BB"), ("TC", "BC"), ("TD", "BD")))
    assert matched["mim_array_2"] == (centroid.ARRAY, ARRAY)
    assert matched["mim_array_3"] == (centroid.ARRAY, THREE)


# picks and arithmetic

@pytest.mark.parametrize("columns", [(0, 1000, 2500), (0, 1500, 2500)])
def test_gate_pitch_is_the_least_spacing_in_either_order(columns):
    gates = [centroid.Gate("GA", Fraction(1), Fraction(x, 1000), Fraction(0)) for x in columns]
    assert centroid.gate_pitch(gates) == 1
    assert centroid.gate_pitch(list(reversed(gates))) == 1


def test_inner_point_of_an_l_shaped_gate():
    shape = db.Polygon([db.Point(0, 0), db.Point(4000, 0), db.Point(4000, 1000), db.Point(1000, 1000),
                        db.Point(1000, 4000), db.Point(0, 4000)])
    assert not shape.inside(shape.bbox().center())
    assert shape.inside(centroid.inner_point(shape))


def test_two_top_cells_fail(tmp_path):
    gds = write_layout(tmp_path / "case.gds", gates_abba())
    layout = db.Layout()
    layout.read(str(gds))
    layout.create_cell("other")
    layout.write(str(gds))
    with pytest.raises(CentroidError, match="expected one top cell, found 2"):
        check_cell("case", "common_centroid", PAIR, gds)


def test_moments_of_an_l_shape_and_a_ring():
    # L shape of a 4 x 1 bar and a 1 x 3 post
    shape = db.Polygon([db.Point(0, 0), db.Point(4000, 0), db.Point(4000, 1000), db.Point(1000, 1000),
                        db.Point(1000, 4000), db.Point(0, 4000)])
    area, moment_x, moment_y = centroid.polygon_moments(shape, Fraction(1, 1000))
    # bar: 4 um2 at (2, 0.5), post: 3 um2 at (0.5, 2.5)
    assert area == 7
    assert moment_x / area == Fraction(4 * 2 + 3 * Fraction(1, 2), 7)
    assert moment_y / area == Fraction(4 * Fraction(1, 2) + 3 * Fraction(5, 2), 7)

    # 4 x 4 square with a 1 x 1 hole at (2..3, 1..2)
    ring = db.Polygon(db.Box(0, 0, 4000, 4000))
    ring.insert_hole(db.Box(2000, 1000, 3000, 2000))
    area, moment_x, moment_y = centroid.polygon_moments(ring, Fraction(1, 1000))
    assert area == 15
    assert moment_x / area == Fraction(16 * 2 - Fraction(5, 2), 15)
    assert moment_y / area == Fraction(16 * 2 - Fraction(3, 2), 15)


@pytest.mark.parametrize("name, devices, counts, pitch, first, second", [
    # L 1 um: pitch 1 + 0.17 + 2 x 0.055 = 1.28 um, and gate k (dummy at 0) is centred at 0.64 + 1.28 k um.
    # DABBAABBAABBAABBAD puts A at 1 4 5 8 9 12 13 16 and B at 2 3 6 7 10 11 14 15, both means 8.5,
    # so both centroids are at 0.64 + 1.28 x 8.5 = 11.52 um, and at half the 5 um width.
    ("common_centroid_pair_1", PAIR, [8, 8], Fraction("1.28"),
     (Fraction("11.52"), Fraction("2.5")), (Fraction("11.52"), Fraction("2.5"))),
    # DAABBAABBAABBAABBD puts A at 1 2 5 6 9 10 13 14 (mean 7.5) and B at 3 4 7 8 11 12 15 16 (mean 9.5):
    # 0.64 + 1.28 x 7.5 = 10.24 um and 0.64 + 1.28 x 9.5 = 12.80 um, at half the 4 um width.
    ("interdigitated_pair_1", PAIR, [8, 8], Fraction("1.28"),
     (Fraction("10.24"), Fraction("2")), (Fraction("12.80"), Fraction("2"))),
    # L 2 um: pitch 2 + 0.17 + 0.11 = 2.28 um, and gate k is centred at 1.14 + 2.28 k um.
    # DBBBBAABBBBD puts OUT at 1 2 3 4 7 8 9 10 and IN at 5 6, both means 5.5:
    # 1.14 + 2.28 x 5.5 = 13.68 um, at half the 2 um width.
    ("current_mirror_1", MIRROR, [8, 2], Fraction("2.28"),
     (Fraction("13.68"), Fraction("1")), (Fraction("13.68"), Fraction("1"))),
])
def test_real_cell_matches_the_hand_calculation(tmp_path, name, devices, counts, pitch, first, second):
    module, parameters = primitives.cells()[name]
    built = module.build(name, parameters)
    cell, netlist = built.cell, built.netlist
    gds = build.write(name, cell, netlist, tmp_path / "build")

    layout, top = centroid.read_layout(gds)
    gates = centroid.find_gates(layout, top)
    found = centroid.matched_devices(gates, devices)
    assert [(device.x, device.y) for device in found] == [first, second]
    assert [device.gates for device in found] == counts

    drawn = R.snap(parameters.l * 1000) + R.LICON + 2 * R.LICON_GATE_SPACE
    assert centroid.gate_pitch(gates) == Fraction(drawn, 1000) == pitch


# mirrors: both devices on gate IN, told apart by the drain beside each gate

def judge_mirror(tmp_path, gates, devices=MIRROR, labels=None):
    return judge(tmp_path, gates, nets=devices, labels=labels)


def test_centred_mirror_passes_and_names_the_drains(tmp_path):
    lines, failures = judge_mirror(tmp_path, mirror())
    assert failures == []
    assert "told apart by drain" in lines[0]
    # fingers at 0, 2, ... 18 um, 0.15 um long: both means 9 um + 0.075 um
    assert lines[1] == "  OUT      8 gates  x     9.0750 um  y     0.5000 um"
    assert lines[2] == "  IN       2 gates  x     9.0750 um  y     0.5000 um"


@pytest.mark.parametrize("devices", [MIRROR, MIRROR[::-1]])
def test_mirror_with_every_output_on_one_side_fails(tmp_path, devices):
    _, failures = judge_mirror(tmp_path, mirror("AABBBBBBBB"), devices)
    # IN at 0 and 1, OUT at 2 to 9: means 0.5 and 5.5 pitches, 10 um apart
    first, second = (net for _, net in devices)
    assert failures == [f"case: the centroids of {first} and {second} differ by 10.0000 um in x, "
                        f"over the 0.2150 um limit"]


# One output finger of eight moves outward by d, so OUT's centroid moves by d / 8:
# 1.68 um gives 0.210 um (inside), 1.76 um gives 0.220 um (past), from either end and either way across.
ONE_FINGER_SHIFTS = [
    ({0: (-1680, 0)}, "x", None), ({9: (1680, 0)}, "x", None),
    ({0: (0, -1680)}, "y", None), ({9: (0, 1680)}, "y", None),
    ({0: (-1760, 0)}, "x", "0.2200"), ({9: (1760, 0)}, "x", "0.2200"),
    ({0: (0, -1760)}, "y", "0.2200"), ({9: (0, 1760)}, "y", "0.2200"),
]


@pytest.mark.parametrize("devices", [MIRROR, MIRROR[::-1]])
@pytest.mark.parametrize("moves, axis, past", ONE_FINGER_SHIFTS)
def test_mirror_one_finger_shift_lands_on_its_side_of_the_limit(tmp_path, devices, moves, axis, past):
    lines, failures = judge_mirror(tmp_path, mirror(moves=moves), devices)
    (dx, dy), = moves.values()
    shift = (dx if axis == "x" else dy) / 8000
    sign = 1 if devices == MIRROR else -1
    assert f"d{axis} {sign * shift:+.4f} um" in lines[-1]
    if past is None:
        assert failures == []
    else:
        assert failures == [f"case: the centroids of {devices[0][1]} and {devices[1][1]} differ by {past} um "
                            f"in {axis}, over the 0.2150 um limit"]


def test_mirror_whose_devices_share_gate_and_drain_fails(tmp_path):
    with pytest.raises(CentroidError, match="both devices have gate IN and drain IN, so they cannot be told apart"):
        judge_mirror(tmp_path, mirror(), devices=(("IN", "IN"), ("IN", "IN")))


@pytest.mark.parametrize("devices", [MIRROR, MIRROR[::-1]])
def test_mirror_without_output_fingers_fails(tmp_path, devices):
    with pytest.raises(CentroidError, match="no gate on IN has the drain OUT beside it, so its device has no"):
        judge_mirror(tmp_path, mirror("AA"), devices)


def test_mirror_gate_between_both_drains_fails(tmp_path):
    gates = mirror()
    net, x, y, _, right = gates[4]
    gates[4] = (net, x, y, "OUT", right)
    with pytest.raises(CentroidError, match="has IN and OUT beside it, so it belongs to both of the drains"):
        judge_mirror(tmp_path, gates)


def test_mirror_gate_beside_neither_drain_fails(tmp_path):
    gates = mirror()
    net, x, y, left, _ = gates[4]
    gates[4] = (net, x, y, left, "S")
    with pytest.raises(CentroidError, match="has S and S beside it, so it belongs to neither of the drains"):
        judge_mirror(tmp_path, gates)


def test_mirror_with_an_unlabelled_drain_fails(tmp_path):
    with pytest.raises(CentroidError, match="diffusion beside the gate at .* is on no labelled net"):
        judge_mirror(tmp_path, mirror(), labels={"IN": "IN", "S": "S"})


def test_mirror_with_drains_on_one_net_fails(tmp_path):
    # a second text on the first finger's OUT pad shorts it to IN in the extracted nets
    gds = write_layout(tmp_path / "case.gds", mirror())
    label_again(gds, "OUT", "IN")
    with pytest.raises(CentroidError, match="is on one net labelled (IN and OUT|OUT and IN), so its device cannot"):
        check_cell("case", "common_centroid", MIRROR, gds)


def test_drawn_mirror_with_every_output_on_one_side_fails(tmp_path, monkeypatch):
    # DAABBBBBBBBD at L 2 um: IN at 1 2 and OUT at 3 to 10, means 1.5 and 6.5, five 2.28 um pitches apart
    monkeypatch.setattr(current_mirror, "unit_pattern", lambda fingers, ratio: "A" * fingers + "B" * fingers * ratio)
    name = "current_mirror_1"
    built = current_mirror.build(name, current_mirror.PARAMETER_SETS[name])
    assert built.row.pattern == "DAABBBBBBBBD"
    gds = build.write(name, built.cell, built.netlist, tmp_path / "build")
    devices = tuple(built.row.device_nets().values())
    _, failures = check_cell(name, "common_centroid", devices, gds)
    assert failures == [f"{name}: the centroids of IN and OUT differ by 11.4000 um in x, over the 0.2150 um limit"]


# MIM arrays: each group's centroid from its unit plates, told apart by the nets of both plates

ARRAY = (("TA", "BA"), ("TB", "BB"))
THREE = (("TA", "BA"), ("TB", "BB"), ("TC", "BC"))


def judge_array(tmp_path, units, groups=ARRAY, labels=None):
    gds = write_array(tmp_path / "case.gds", units, labels)
    return centroid.check_array("case", groups, gds)


def test_array_with_one_group_either_side_passes_and_prints_units(tmp_path):
    lines, failures = judge_array(tmp_path, array_row())
    assert failures == []
    # units 4 um wide at 0, 10 and 20 um: every centre at 12 um, 2 um up
    assert lines[1] == "  TA       1 units  x    12.0000 um  y     2.0000 um"
    assert lines[2] == "  TB       2 units  x    12.0000 um  y     2.0000 um"


# Moving one B unit of two by d moves B's centroid by d / 2: 0.43 um gives 0.215 um (at the limit),
# 0.44 um gives 0.220 um (past), from either end and either way across.
ONE_UNIT_SHIFTS = [
    ({0: (-430, 0)}, "x", None), ({2: (430, 0)}, "x", None),
    ({0: (0, -430)}, "y", None), ({2: (0, 430)}, "y", None),
    ({0: (-440, 0)}, "x", "0.2200"), ({2: (440, 0)}, "x", "0.2200"),
    ({0: (0, -440)}, "y", "0.2200"), ({2: (0, 440)}, "y", "0.2200"),
]


@pytest.mark.parametrize("groups", [ARRAY, ARRAY[::-1]])
@pytest.mark.parametrize("moves, axis, past", ONE_UNIT_SHIFTS)
def test_array_one_unit_shift_lands_on_its_side_of_the_limit(tmp_path, groups, moves, axis, past):
    lines, failures = judge_array(tmp_path, array_row(moves=moves), groups)
    (dx, dy), = moves.values()
    shift = (dx if axis == "x" else dy) / 2000
    sign = -1 if groups == ARRAY else 1
    assert f"d{axis} {sign * shift:+.4f} um" in lines[-1]
    if past is None:
        assert failures == []
    else:
        assert failures == [f"case: the centroids of {groups[0][0]} and {groups[1][0]} differ by {past} um "
                            f"in {axis}, over the 0.2150 um limit"]


@pytest.mark.parametrize("groups", [THREE, THREE[::-1], (THREE[1], THREE[0], THREE[2])])
def test_array_of_three_groups_fails_only_on_the_pair_past_the_limit(tmp_path, groups):
    # C C B A B C C: B's right unit moves 0.6 um (B moves 0.3 um), C's rightmost 0.4 um (C moves 0.1 um),
    # so only A and B are apart by more than the limit: B - C is 0.2 um and A - C 0.1 um
    units = array_row("CCBABCC", moves={4: (600, 0), 6: (400, 0)})
    _, failures = judge_array(tmp_path, units, groups)
    assert len(failures) == 1
    assert "differ by 0.3000 um in x" in failures[0]
    assert set(failures[0].split(": the centroids of ")[1].split(" differ")[0].split(" and ")) == {"TA", "TB"}


def test_array_with_all_b_on_one_side_fails(tmp_path):
    # A B B: A at 2 um, B at 17 um
    _, failures = judge_array(tmp_path, array_row("ABB"))
    assert failures == ["case: the centroids of TA and TB differ by 15.0000 um in x, over the 0.2150 um limit"]


def test_array_dummies_are_left_out(tmp_path):
    units = array_row() + [("VSS", "VSS", 40000, 0), ("TB", "TB", -10000, 0), ("BA", "BA", 0, 10000)]
    lines, failures = judge_array(tmp_path, units)
    assert failures == []
    assert lines[2] == "  TB       2 units  x    12.0000 um  y     2.0000 um"


@pytest.mark.parametrize("labels, plate", [({"TA": "TA", "TB": "TB", "BB": "BB"}, "bottom"),
                                           ({"BA": "BA", "TB": "TB", "BB": "BB"}, "top")])
def test_array_with_an_unlabelled_plate_fails(tmp_path, labels, plate):
    with pytest.raises(CentroidError, match=f"the {plate} plate of the unit at .* is on no labelled net"):
        judge_array(tmp_path, array_row(), labels=labels)


def test_array_with_two_labels_on_one_plate_fails(tmp_path):
    units = array_row() + [("TA", "BA", 0, 0)]
    with pytest.raises(CentroidError, match="on one net labelled"):
        judge_array(tmp_path, units)


def test_array_unit_between_two_groups_fails(tmp_path):
    units = array_row() + [("TA", "BB", 30000, 0)]
    with pytest.raises(CentroidError, match="joins TA and BB, which is no group of the cell"):
        judge_array(tmp_path, units)


def test_array_missing_group_or_with_one_group_fails(tmp_path):
    with pytest.raises(CentroidError, match="no unit joins TC and BC"):
        judge_array(tmp_path, array_row(), groups=THREE)
    with pytest.raises(CentroidError, match="needs at least two groups"):
        judge_array(tmp_path, array_row(), groups=ARRAY[:1])


def test_array_without_plates_fails(tmp_path):
    gds = write_layout(tmp_path / "case.gds", gates_abba())
    with pytest.raises(CentroidError, match="no MIM plate"):
        centroid.check_array("case", ARRAY, gds)


def test_array_command_fails_on_a_broken_centroid(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(primitives, "matched", lambda: {"case": (centroid.ARRAY, ARRAY)})
    write_array(tmp_path / "case.gds", array_row("ABB"))
    assert centroid.main(["--gds", str(tmp_path)]) == 1
    assert "the centroids of TA and TB differ by 15.0000 um in x" in capsys.readouterr().err


def test_drawn_array_matches_the_hand_calculation(tmp_path):
    # units 5 um at a pitch of 6.48 um, columns 0 to 4 with the dummies at 0 and 4, rows 0 to 3 with the
    # dummies at 0 and 3: A is column 2 and B columns 1 and 3, so both sit at 2 x 6.48 + 2.5 = 15.46 um,
    # and rows 1 and 2 put both at 1.5 x 6.48 + 2.5 = 12.22 um
    name = "mim_array_2"
    built = mim_array.build(name, mim_array.PARAMETER_SETS[name])
    gds = build.write(name, built.cell, built.netlist, tmp_path / "build")
    groups = mim_array.matched_nets(mim_array.PARAMETER_SETS[name])
    layout, top = centroid.read_layout(gds)
    found = centroid.group_centroids(centroid.find_plates(layout, top), groups)
    assert [(group.net, group.gates, group.x, group.y) for group in found] == [
        ("TA", 2, Fraction("15.46"), Fraction("12.22")), ("TB", 4, Fraction("15.46"), Fraction("12.22"))]


def test_drawn_array_with_every_b_column_on_one_side_fails(tmp_path, monkeypatch):
    # ABB: A in column 1 and B in 2 and 3, one and a half pitches of 6.48 um apart
    monkeypatch.setattr(mim_array, "check", lambda parameters: round(parameters.unit * 1000))
    name = "mim_array_2"
    parameters = replace(mim_array.PARAMETER_SETS[name], columns="ABB")
    built = mim_array.build(name, parameters)
    gds = build.write(name, built.cell, built.netlist, tmp_path / "build")
    _, failures = centroid.check_array(name, mim_array.matched_nets(parameters), gds)
    assert failures == [f"{name}: the centroids of TA and TB differ by 9.7200 um in x, over the 0.2150 um limit"]
