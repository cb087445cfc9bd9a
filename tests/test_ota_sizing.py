from dataclasses import replace
from pathlib import Path

import pytest

from rombic.blocks import ota as block
from rombic.sizing import ota
from rombic.sizing.lut import LUT, OutOfTable, TableError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def tables():
    # the whole set of corners comes from 'make lut', which the test target runs first
    index = ROOT / LUT / "index.json"
    assert index.is_file(), f"{index} is missing; run 'make lut'"
    return ota.Tables(ROOT / LUT)


@pytest.fixture(scope="module")
def studies(tables):
    found, chosen, bounds = ota.run(ROOT / LUT, ROOT / ota.SPECIFICATION)
    return found, chosen, bounds


def boosted():
    return next(candidate for candidate in ota.CANDIDATES if candidate.name == "boosted")


# the committed outputs

def test_committed_sizing_is_what_the_generator_writes(studies):
    found, chosen, _ = studies
    assert chosen == "boosted"
    assert (ROOT / ota.SIZING).read_text() == ota.sizing_toml(found[chosen])


def test_committed_report_is_what_the_generator_writes(studies):
    found, chosen, bounds = studies
    assert (ROOT / ota.REPORT).read_text() == ota.report(found, chosen, bounds)


def test_plain_candidate_misses_the_gain_and_the_boosted_one_meets_every_row(studies):
    found, _, bounds = studies
    assert not ota.plain_holds(found["plain"].predictions, bounds)
    for prediction in found["boosted"].predictions.values():
        assert prediction.gain_db >= bounds["gain_db"] + 6
        assert prediction.ugf_mhz >= bounds["ugf_mhz"]
        assert prediction.phase_margin_deg >= bounds["phase_margin_deg"]


def test_tail_fault_prediction_clears_the_supply_row(studies):
    found, chosen, bounds = studies
    assert found[chosen].supply < bounds["supply_ua"] < found[chosen].doubled_tail


# table edges

def test_gm_id_just_past_the_table_fails_with_a_message(tables):
    too_weak = replace(boosted(), pair=ota.Choice("nfet_01v8", 1.0, 40))
    with pytest.raises(OutOfTable, match=r"gm/Id = 40 1/V is outside the nfet_01v8 table"):
        ota.size(too_weak, tables)


def test_length_just_past_the_table_fails_with_a_message(tables):
    too_long = replace(boosted(), sink=ota.Choice("nfet_01v8", 4.001, 13.5))
    with pytest.raises(OutOfTable, match=r"^L = 4.001 um is outside"):
        ota.size(too_long, tables)


def test_longest_length_in_the_table_is_accepted(tables):
    assert ota.size(replace(boosted(), sink=ota.Choice("nfet_01v8", 4.0, 13.5)), tables)["sink"]["lower"]["l"] == 4.0


# worst corner, both orders

@pytest.mark.parametrize("figures", [{"tt_room": 61.0, "ss_hot": 60.5}, {"ss_hot": 60.5, "tt_room": 61.0}])
def test_worst_takes_the_least_figure_in_either_order(figures):
    assert ota.worst(figures) == ("ss_hot", 60.5)


@pytest.mark.parametrize("figures", [{"tt_room": 340.0, "tt_hot": 349.0}, {"tt_hot": 349.0, "tt_room": 340.0}])
def test_worst_takes_the_greatest_when_asked_in_either_order(figures):
    assert ota.worst(figures, lowest=False) == ("tt_hot", 349.0)


def test_worst_of_nothing_fails():
    with pytest.raises(ota.SizingError, match="no figures"):
        ota.worst({})


# the plan's rule on the plain candidate

def passing(gain=63.0, ugf=80.0, phase=65.0):
    return ota.Prediction(gain, ugf, phase, 300.0, 0.3, 1.2, 2.0, 1.0)


BOUNDS = {"gain_db": 60, "ugf_mhz": 50, "phase_margin_deg": 60, "supply_ua": 400}


@pytest.mark.parametrize("failing", ["ss_hot", "ff_hot"])
@pytest.mark.parametrize("prediction", [passing(gain=59.99), passing(ugf=49.99), passing(phase=59.99)])
def test_plain_is_dropped_when_either_corner_misses_a_bound(failing, prediction):
    predictions = {corner: passing() for corner in ota.PLAIN_CORNERS}
    predictions[failing] = prediction
    assert not ota.plain_holds(predictions, BOUNDS)


def test_plain_holds_at_the_bounds():
    predictions = {corner: passing(60.0, 50.0, 60.0) for corner in ota.PLAIN_CORNERS}
    assert ota.plain_holds(predictions, BOUNDS)


def test_missing_corner_fails_with_a_message():
    with pytest.raises(ota.SizingError, match="no prediction at ff_hot"):
        ota.plain_holds({"ss_hot": passing()}, BOUNDS)


def test_missing_corner_table_fails_with_a_message(tmp_path):
    with pytest.raises(TableError, match="no nfet_01v8 table at ss_hot"):
        ota.Tables(tmp_path).get("nfet_01v8", "ss_hot")


# budget rules

def test_share_under_sixty_percent_of_the_top_source_is_refused(tables):
    budget = replace(boosted().budget, share=75)
    with pytest.raises(ota.SizingError, match="under 60 %"):
        ota.size(replace(boosted(), budget=budget), tables)


def test_cascode_branch_under_half_the_tail_plus_ten_percent_is_refused(tables):
    budget = replace(boosted().budget, branch=65)
    with pytest.raises(ota.SizingError, match="I_tail / 2"):
        ota.size(replace(boosted(), budget=budget), tables)


def test_halving_names_the_missing_model():
    cells = {"sink": {"upper": {"flavour": "nfet_01v8", "l": 1.0}},
             "top": {"upper": {"flavour": "pfet_01v8_lvt", "l": 0.5}}}
    halved, note = ota.halve_cascodes(cells)
    assert halved["sink"]["upper"]["l"] == 0.5
    assert halved["top"]["upper"]["l"] == 0.35
    assert "no model under 0.35 um" in note
    assert cells["top"]["upper"]["l"] == 0.5


# the sizing file as the netlist reads it

def test_netlist_holds_every_cell_once_and_no_ideal_element():
    text = block.netlist(ROOT / ota.SIZING)
    for name in block.CORE + block.BOOSTERS + ("booster_cap", "sense_resistor", "sense_bridge", "booster", "cmfb"):
        assert text.count(f".subckt ota_{name} ") == 1
    # every element is a subcircuit call: a kit device or one of our cells
    elements = [line for line in text.splitlines() if line.strip() and line[0] not in "*."]
    assert elements and all(line.startswith("X") for line in elements)
    assert " m=" not in text


def garble(tmp_path, old, new):
    text = (ROOT / ota.SIZING).read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('candidate = "boosted"', 'candidate = "folded"', "candidate must be one of"),
    ('sensor = "resistors"', 'sensor = ""', "sensor must be one of"),
    ("[cell.booster_mirror]", "[cell.booster_mirrors]", "has no cell booster_mirror"),
    ('kind = "current_mirror"', 'kind = "mirror"', "has kind 'mirror'"),
    ("ratio = 12", "ratios = 12", "has keys"),
    ("[currents]", "[currents", "cannot read"),
    ("booster_side = 5.0", "booster_sides = 5.0", "booster_side must be a side in um, not None"),
    ("booster_side = 5.0", "booster_side = 0.0", "booster_side must be a side in um, not 0.0"),
    ('unit = "AABBBBAA"', 'unit = "ABAB"', "cell pair: unit = 'ABAB'"),
    ("legs = 7", "legs = 0", r"\[sensor_network\] needs bridge_side, legs, length"),
    ("bridge_side = 2.0", "bridge_sides = 2.0", r"\[sensor_network\] needs"),
    ("legs = 7", "legs = 3", "cell sense_resistor: length = 791.0 um over 3 legs"),
])
def test_garbled_sizing_file_fails_with_a_message(tmp_path, old, new, message):
    with pytest.raises(block.SizingFileError, match=message):
        block.netlist(garble(tmp_path, old, new))


def test_unbuildable_cell_fails_with_its_name(tmp_path):
    path = garble(tmp_path, "fingers = 8", "fingers = 7")
    with pytest.raises(block.SizingFileError, match="cell pair: fingers = 7"):
        block.netlist(path)


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(block.SizingFileError, match="cannot read"):
        block.netlist(tmp_path / "sizing.toml")


# the sensor: the fewest legs in range whose worst-corner gain keeps the budget plus the tolerance

CORNERS = [corner.name for corner in ota.corners()]


def sensor_gain(tables, legs):
    candidate = boosted()
    cells = ota.size(candidate, tables)
    return ota.worst({corner: ota.predict(candidate, cells, tables, corner, legs * ota.SENSE_LEG).gain_db
                      for corner in CORNERS})[1]


def sensor_for_target(tables, monkeypatch, target):
    monkeypatch.setitem(ota.GAIN_BUDGET_DB, "boosted", target - ota.GAIN_TOLERANCE_DB)
    candidate = boosted()
    return ota.sensor_network(candidate, ota.size(candidate, tables), tables, CORNERS)


def test_committed_sensor_is_the_fewest_legs_that_keep_the_budget(studies, tables):
    network = studies[0]["boosted"].sensor
    target = ota.GAIN_BUDGET_DB["boosted"] + ota.GAIN_TOLERANCE_DB
    assert network.legs == 7 and network.length == 791.0 and network.bridge_side == ota.BRIDGE_SIDE
    assert sensor_gain(tables, 6) < target <= sensor_gain(tables, 7)
    assert 5.0 <= network.megaohms <= 10.0


def test_target_just_past_a_legs_gain_takes_one_leg_more(tables, monkeypatch):
    gain = sensor_gain(tables, 8)
    assert sensor_for_target(tables, monkeypatch, gain).legs == 8
    assert sensor_for_target(tables, monkeypatch, gain + 1e-6).legs == 9


def test_target_out_of_reach_gives_the_most_legs_in_range_and_stops_the_run(tables, monkeypatch):
    network = sensor_for_target(tables, monkeypatch, 90.0)
    assert network.legs == 11 and network.megaohms <= 10.0 < (network.legs + 1) * ota.SENSE_LEG * ota.SENSE_OHMS_PER_UM / 1e6
    assert not ota.sensor_meets(boosted(), network)
    with pytest.raises(ota.SizingError, match="no sensor between 5 and 10 MOhm keeps the boosted candidate's gain"):
        ota.run(ROOT / LUT, ROOT / ota.SPECIFICATION)


def test_range_with_no_whole_leg_fails(tables, monkeypatch):
    monkeypatch.setattr(ota, "SENSE_OHMS_RANGE", (5.01e6, 5.5e6))
    candidate = boosted()
    with pytest.raises(ota.SizingError, match="no whole number of 113 um legs"):
        ota.sensor_network(candidate, ota.size(candidate, tables), tables, CORNERS)


def test_share_and_its_diode_keep_w_over_l_and_the_booster_pair_is_1_um(studies):
    cells = studies[0]["boosted"].cells
    assert cells["share"]["l"] == cells["sense_load"]["l"] == 1.0
    assert cells["share"]["w"] == cells["sense_load"]["w"] == 5.15
    assert cells["share"]["fingers"] == 16 and cells["share"]["current"] / cells["share"]["fingers"] == 5.0
    assert cells["booster_pair"]["w"] == 1.0 and cells["booster_pair"]["l"] == 0.5
