import re
from dataclasses import replace

import pytest

from rombic import rules as R
from rombic.primitives import mim_array
from tests.cases.cells import builds_nothing

SETS = mim_array.PARAMETER_SETS

# the kit's cap_mim_m3_1 at its nominal corner: 2 fF per square um over the side grown by 0.15 um
CAP_PER_AREA = 2e-15
SIDE_GROWTH = 0.15


def unit_capacitance(side):
    return CAP_PER_AREA * (side + SIDE_GROWTH) ** 2


def units(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("XC")]


@pytest.mark.parametrize("name", sorted(SETS))
def test_netlist_is_the_drawn_units(name):
    parameters = SETS[name]
    built = mim_array.build(name, parameters)
    side = f"{parameters.unit:g}"
    lines = units(built.netlist)
    columns, rows = len(parameters.columns) + 2, parameters.rows + 2
    assert len(lines) == columns * rows == len(built.cell.layers("mimcap"))
    assert all(line[3:] == [mim_array.MODEL, f"w={side}", f"l={side}"] for line in lines)
    assert not re.search(r"\bm\s*=", built.netlist)
    assert f".subckt {name} {' '.join(built.ports)}" in built.netlist
    assert {label.text for label in built.cell.labels} == set(built.ports)

    # every active unit has its top plate first, and every dummy has both plates on one net
    active = [line for line in lines if line[1] != line[2]]
    assert {(line[1][0], line[2][0]) for line in active} == {("T", "B")}
    assert {line[1][1:] for line in active} == {line[2][1:] for line in active} == set(parameters.columns)
    counts = mim_array.unit_counts(parameters)
    for group, count in counts.items():
        assert sum(line[1] == f"T{group}" and line[2] == f"B{group}" for line in active) == count


@pytest.mark.parametrize("name", sorted(SETS))
def test_dummy_ring_surrounds_the_groups(name):
    parameters = SETS[name]
    built = mim_array.build(name, parameters)
    last_column, last_row = len(parameters.columns) + 1, parameters.rows + 1
    by_place = {(unit.column, unit.row): unit for unit in mim_array.lay_out_units(
        parameters.columns, parameters.rows, round(parameters.unit * 1000))}
    for (column, row), unit in by_place.items():
        edge = column in (0, last_column) or row in (0, last_row)
        assert unit.dummy == edge
        if column in (0, last_column):
            assert unit.top == mim_array.DUMMY_NET
    assert len(built.cell.layers("mimcap")) == len(by_place)


def test_units_sit_one_gap_apart_and_clear_of_other_bottom_plates():
    assert mim_array.GAP == 1480
    assert mim_array.GAP - R.M3_CAPM_ENCLOSURE >= R.CAPM_M3_SPACE
    assert mim_array.GAP - 2 * R.M3_CAPM_ENCLOSURE >= R.CAPM_PLATE_SPACE
    plates = mim_array.build("mim_array_2", SETS["mim_array_2"]).cell.layers("mimcap")
    xs = sorted({plate.x1 for plate in plates})
    ys = sorted({plate.y1 for plate in plates})
    side = plates[0].width
    assert {b - a for a, b in zip(xs, xs[1:])} == {b - a for a, b in zip(ys, ys[1:])} == {side + mim_array.GAP}


def test_integrator_set_gives_half_a_picofarad_and_one_per_side():
    parameters = SETS["mim_array_1"]
    counts = mim_array.unit_counts(parameters)
    unit = unit_capacitance(parameters.unit)
    assert counts == {"A": 4, "B": 4, "C": 8, "D": 8}
    assert counts["A"] / counts["C"] == counts["B"] / counts["D"] == 0.5
    assert counts["A"] * unit == pytest.approx(0.5e-12, rel=0.01)
    assert counts["C"] * unit == pytest.approx(1.0e-12, rel=0.01)


def test_sets_hold_two_three_and_four_groups():
    assert sorted(len(mim_array.groups(each.columns)) for each in SETS.values()) == [2, 3, 4]
    assert mim_array.unit_counts(SETS["mim_array_2"]) == {"A": 2, "B": 4}
    assert mim_array.unit_counts(SETS["mim_array_3"]) == {"A": 1, "B": 2, "C": 4}


@pytest.mark.parametrize("change, words", [
    ({"columns": "ABB"}, "does not read the same both ways"),
    ({"columns": "BaB"}, "one capital letter per column"),
    ({"columns": ""}, "one capital letter per column"),
    ({"rows": 0}, "rows = 0"),
    ({"rows": 1.5}, "rows = 1.5"),
    ({"unit": 0.995}, "outside 1.0 to 30.0 um"),
    ({"unit": 30.005}, "outside 1.0 to 30.0 um"),
    ({"unit": 5.0025}, "off the 0.005 um grid"),
])
def test_bad_array_stops_and_writes_nothing(tmp_path, monkeypatch, change, words):
    builds_nothing(tmp_path, monkeypatch, mim_array, "mim_array_2", replace(SETS["mim_array_2"], **change),
                   f"mim_array_2: .*{words}")


@pytest.mark.parametrize("side", [1.0, 30.0])
def test_smallest_and_largest_unit_build(side):
    built = mim_array.build("probe", replace(SETS["mim_array_3"], unit=side))
    assert {plate.width for plate in built.cell.layers("mimcap")} == {round(side * 1000)}


def test_lone_group_is_one_capacitor_in_its_ring():
    built = mim_array.build("lone", mim_array.ArrayParameters(unit=3.0, rows=1, columns="A"))
    units = [line.split()[1:3] for line in built.netlist.splitlines() if line.startswith("XC")]
    assert built.ports == ["TA", "BA", "VSS"]
    assert len(units) == 9
    assert [unit for unit in units if unit[0] != unit[1]] == [["TA", "BA"]]
