import pytest

from benches import capacitor as bench
from rombic import ngspice
from rombic.primitives import mim_array
from tests.cases.benches import bench_figures, deck_text, run_deck, write_netlists

CELLS = list(bench.all_cells())
PROBE = "mim_array_2"


def plain_array(per_unit, extra=()):
    """The probe cell as ideal capacitors: group A of 2 units and group B of 4, per_unit farads a unit each."""
    lines = [f".subckt {PROBE} TA BA TB BB VSS",
             f"CA TA BA {2 * per_unit['A']:g}",
             f"CB TB BB {4 * per_unit['B']:g}"]
    lines += [f"CX{index} {first} {second} {value}" for index, (first, second, value) in enumerate(extra)]
    lines.append(f".ends {PROBE}")
    return "\n".join(lines) + "\n"


def probe_value(folder, cell_text):
    folder.mkdir(exist_ok=True)
    netlists = write_netlists(folder, {PROBE: cell_text})
    values = bench_figures("capacitor", "ratio_error_pct", folder, netlists)
    assert len(values) == len(CELLS)
    others = [value for index, value in enumerate(values) if index != CELLS.index(PROBE)]
    assert max(others) < 1e-6
    return values[CELLS.index(PROBE)]


@pytest.mark.parametrize("per_unit, expected", [
    # the larger unit over the smaller, less one, in percent, whichever group is larger
    ({"A": 101e-15, "B": 100e-15}, 1.0),
    ({"A": 100e-15, "B": 99e-15}, 100 * (100 / 99 - 1)),
])
def test_ratio_error_against_the_hand_value(tmp_path, per_unit, expected):
    assert probe_value(tmp_path, plain_array(per_unit)) == pytest.approx(expected, rel=1e-4)


def test_just_past_and_inside_the_limit(tmp_path):
    # the specification holds the ratio error to 0.5 %
    past = probe_value(tmp_path / "past", plain_array({"A": 100.51e-15, "B": 100e-15}))
    inside = probe_value(tmp_path / "inside", plain_array({"A": 100.49e-15, "B": 100e-15}))
    assert past == pytest.approx(0.51, rel=1e-4) and past > 0.5
    assert inside == pytest.approx(0.49, rel=1e-4) and inside < 0.5


def test_capacitance_to_other_nets_is_not_counted(tmp_path):
    # plates to the dummy net, to ground through it, and across the groups
    extra = [("TA", "VSS", "5p"), ("BA", "VSS", "3p"), ("TA", "BB", "0.3p"), ("TB", "BA", "0.2p"), ("TA", "TB", "1p")]
    value = probe_value(tmp_path, plain_array({"A": 100e-15, "B": 100e-15}, extra))
    assert value == pytest.approx(0, abs=1e-6)


def test_capacitance_between_a_groups_own_plates_is_counted(tmp_path):
    # 2 fF of routing between TA and BA on 200 fF of units is 1 %
    value = probe_value(tmp_path, plain_array({"A": 100e-15, "B": 100e-15}, [("TA", "BA", "2f")]))
    assert value == pytest.approx(1.0, rel=1e-4)


def test_drawn_cells_as_schematics_read_the_kit_unit_capacitance(tmp_path):
    # each group's capacitance over its units, on the schematic of the integrator set at tt, 27 C:
    # 2 fF per square um over the side grown by 0.15 um, 7.9 um squared is 124.82 fF
    text = deck_text("capacitor").replace("compose units values unitA unitB unitC unitD",
                                          "print unitA unitB unitC unitD\ncompose units values unitA unitB unitC unitD", 1)
    log = run_deck(text, tmp_path, "capacitor bench with unit values", write_netlists(tmp_path))
    expected = 2e-15 * (mim_array.PARAMETER_SETS["mim_array_1"].unit + 0.15) ** 2
    found = {}
    for line in log.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("unita", "unitb", "unitc", "unitd"):
            found[name.strip()] = float(value)
    assert len(found) == 4
    for value in found.values():
        assert value == pytest.approx(expected, rel=1e-3)

    values = ngspice.figures(log, "ratio_error_pct")
    assert len(values) == len(CELLS)
    assert max(values) < 1e-6
