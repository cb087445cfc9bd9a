from dataclasses import replace
from fractions import Fraction

import pytest

from rombic import build
from rombic import rules as R
from rombic.blocks import ota as block
from rombic.checks import symmetry
from rombic.checks.symmetry import Side, SymmetryError
from rombic.primitives import common_centroid_pair
from rombic.tcl import Rect

SIDES = [("DA", "GA"), ("DB", "GB")]
MIRRORED_CELLS = ("pair", "share", "sense", "sense_load")


def ota_pair(name, **change):
    entry = block.load()["cell"][name]
    module, parameters = block.parameters(entry)
    return module, replace(parameters, **change)


def written(tmp_path, name, module, parameters, extra=None):
    built = module.build(name, parameters)
    if extra:
        extra(built)
    return build.write(name, built.cell, built.netlist, tmp_path / "build")


@pytest.mark.parametrize("cell", MIRRORED_CELLS)
def test_ota_pairs_on_mirrored_nets_are_symmetric(tmp_path, cell):
    module, parameters = ota_pair(cell)
    assert parameters.unit == common_centroid_pair.MIRRORED
    first, second = symmetry.measure(written(tmp_path, f"ota_{cell}", module, parameters), SIDES)
    print(f"ota_{cell}: {first.columns} and {second.columns} columns, {float(first.gate_metal):.4f} and "
          f"{float(second.gate_metal):.4f} um2 of gate-bus metal")
    assert first.columns == second.columns > 0
    assert symmetry.differences(first, second) == []


@pytest.mark.parametrize("sides", [SIDES, SIDES[::-1]])
def test_abba_input_pair_is_found_unequal_from_either_side(tmp_path, sides):
    module, parameters = ota_pair("pair", unit="ABBA", gate_exits="right")
    first, second = symmetry.measure(written(tmp_path, "ota_pair", module, parameters), sides)
    found = symmetry.differences(first, second)
    assert len(found) == 3
    assert f"{first.drain} has {first.columns} diffusion columns and {second.drain} has {second.columns}" in found[0]
    assert {first.columns, second.columns} == {7, 4}


def test_one_grid_step_of_extra_gate_metal_is_found(tmp_path):
    def lengthen(built):
        layer, pad = built.pins["GB"]
        built.cell.paint("metal1", Rect(pad.x2, pad.y1, pad.x2 + R.GRID, pad.y2))

    module, parameters = ota_pair("sense")
    first, second = symmetry.measure(written(tmp_path, "ota_sense", module, parameters, lengthen), SIDES)
    found = symmetry.differences(first, second)
    assert len(found) == 1 and "gate bus of GA" in found[0]
    assert second.gate_metal - first.gate_metal == Fraction(R.GRID * 400, 10 ** 6)


def side(columns=4, area="1.12", metal="2.5"):
    return Side("DA", "GA", columns, Fraction(area), Fraction(metal))


@pytest.mark.parametrize("first, second, count", [
    (side(), side(), 0),
    (side(columns=4), side(columns=5), 1),
    (side(columns=5), side(columns=4), 1),
    (side(area="1.12"), side(area="1.1201"), 1),
    (side(area="1.1201"), side(area="1.12"), 1),
    (side(metal="2.5"), side(metal="2.5001"), 1),
    (side(metal="2.5001"), side(metal="2.5"), 1),
])
def test_any_difference_is_listed_in_both_orders(first, second, count):
    assert len(symmetry.differences(first, second)) == count


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SymmetryError, match="no such GDS file"):
        symmetry.measure(tmp_path / "nothing.gds", SIDES)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    with pytest.raises(SymmetryError, match="cannot read"):
        symmetry.measure(path, SIDES)


def test_net_that_is_not_drawn_fails(tmp_path):
    module, parameters = ota_pair("sense")
    gds = written(tmp_path, "ota_sense", module, parameters)
    with pytest.raises(SymmetryError, match="labelled net FP"):
        symmetry.measure(gds, [("FP", "GA"), ("DB", "GB")])
    with pytest.raises(SymmetryError, match="locali or metal1 is on the labelled net INP"):
        symmetry.measure(gds, [("DA", "INP"), ("DB", "GB")])


def test_command_fails_on_an_unequal_cell_and_passes_a_symmetric_one(tmp_path, capsys):
    module, parameters = ota_pair("pair", unit="ABBA", gate_exits="right")
    written(tmp_path, "ota_abba", module, parameters)
    module, parameters = ota_pair("pair")
    written(tmp_path, "ota_pair", module, parameters)
    folder = str(tmp_path / "build" / "gds")
    assert symmetry.main(["ota_pair", "--gds", folder]) == 0
    assert symmetry.main(["ota_pair", "ota_abba", "--gds", folder]) == 1
    assert "ota_abba: DA has 7 diffusion columns and DB has 4" in capsys.readouterr().err
    assert symmetry.main(["ota_missing", "--gds", folder]) == 1
