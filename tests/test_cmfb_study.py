import math
import tomllib

import pytest

from rombic import ngspice
from rombic.blocks import ota as block
from rombic.studies import cmfb_study as study
from rombic.studies.cmfb_study import StudyError

FAILED = (StudyError, ngspice.SimulationError)


def committed():
    return block.SIZING.read_text()


def write_log(out, bench, folder, text):
    path = out / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


@pytest.fixture(scope="module")
def pairs_netlist(tmp_path_factory):
    sizing = tmp_path_factory.mktemp("pairs") / "sizing.toml"
    sizing.write_text(study.sizing_text("pairs"))
    return block.netlist(sizing)


# sizing variants

@pytest.mark.parametrize("sensor", study.SENSORS)
def test_sizing_text_swaps_only_the_sensor_line(sensor):
    original = committed().splitlines()
    changed = study.sizing_text(sensor).splitlines()
    assert len(changed) == len(original)
    differing = [(old, new) for old, new in zip(original, changed) if old != new]
    assert all(old.startswith("sensor = ") for old, _ in differing)
    assert changed.count(f'sensor = "{sensor}"') == 1


def test_doubled_tail_changes_only_the_tail_ratio():
    original = tomllib.loads(committed())
    doubled = tomllib.loads(study.sizing_text("pairs", tail_ratio=2))
    assert original["cell"]["tail"]["ratio"] == 12
    assert doubled["cell"]["tail"]["ratio"] == 24

    # every other ratio (bias_p, booster_mirror) stays
    doubled["cell"]["tail"]["ratio"] = 12
    doubled["sensor"] = original["sensor"]
    assert doubled == original


@pytest.mark.parametrize("edit, tail_ratio", [
    (lambda text: text.replace('sensor = "resistors"\n', "").replace('sensor = "pairs"\n', ""), 1),
    (lambda text: text.replace("[currents]", 'sensor = "pairs"\n\n[currents]'), 1),
    # the next cell with a ratio (bias_p) must not be taken for the tail's
    (lambda text: text.replace("ratio = 12\n", ""), 2),
], ids=["no sensor", "two sensors", "no tail ratio"])
def test_sizing_text_rejects_a_broken_file(tmp_path, edit, tail_ratio):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(edit(committed()))
    assert sizing.read_text() != committed()
    with pytest.raises(StudyError):
        study.sizing_text("pairs", tail_ratio, sizing)


# core variant

def test_core_netlist_puts_the_servo_in_place_of_the_cmfb_tile(pairs_netlist):
    lines = pairs_netlist.splitlines()
    sense = [index for index, line in enumerate(lines) if line.startswith("Xcmfb ")]
    assert len(sense) == 1

    core = study.core_netlist(pairs_netlist).splitlines()
    assert core[sense[0]] == study.CORE_SERVO
    assert core[:sense[0]] + core[sense[0] + 1:] == [line for index, line in enumerate(lines) if index not in sense]
    assert not [line for line in core if line.startswith("Xcmfb ")]
    assert len([line for line in core if line.startswith(".subckt ota ")]) == 1
    assert core.count(".ends ota") == 1


@pytest.mark.parametrize("count", [0, 2])
def test_core_netlist_needs_exactly_one_cmfb_tile(pairs_netlist, count):
    lines = pairs_netlist.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("Xcmfb "))
    if count == 0:
        del lines[first]
    else:
        lines.insert(first, lines[first].replace("Xcmfb ", "Xcmfb_extra ", 1))
    with pytest.raises(StudyError):
        study.core_netlist("\n".join(lines) + "\n")


# figures from the run logs

LOG = """Circuit: * ac bench
dc_gain_db          =  6.123400e+01
ugf_mhz = 12.5
"""


def test_figures_reads_every_corner(tmp_path):
    write_log(tmp_path, "ac", "tt_room_vdd_1.8", LOG)
    write_log(tmp_path, "ac", "ss_hot", LOG.replace("6.123400e+01", "5.5e+01"))
    found = study.figures(tmp_path, "ac", ["dc_gain_db", "ugf_mhz"])
    assert found == {"tt_room_vdd_1.8": {"dc_gain_db": 61.234, "ugf_mhz": 12.5},
                     "ss_hot": {"dc_gain_db": 55.0, "ugf_mhz": 12.5}}


def test_figures_keeps_nominal_runs_and_mismatch_samples_apart(tmp_path):
    write_log(tmp_path, "swing", "ss_hot_gain_floor_db_54", "range_vpp = 1.2\n")
    for sample in range(3):
        write_log(tmp_path, "swing", f"ss_hot_gain_floor_db_54_sample_{sample}", f"range_vpp = 1.0{sample}\n")
    nominal = study.figures(tmp_path, "swing", ["range_vpp"])
    samples = study.figures(tmp_path, "swing", ["range_vpp"], samples=True)
    assert nominal == {"ss_hot_gain_floor_db_54": {"range_vpp": 1.2}}
    assert sorted(values["range_vpp"] for values in samples.values()) == [1.0, 1.01, 1.02]


@pytest.mark.parametrize("log", [
    None,
    LOG + "Error: no such vector vdb(outp)\n",
    "dc_gain_db = 61.2\n",
    LOG + "ugf_mhz = 12.5\n",
    LOG.replace("12.5", "abc"),
], ids=["no run.log", "error line", "figure missing", "figure twice", "garbled"])
def test_figures_fails_on_a_bad_run(tmp_path, log):
    write_log(tmp_path, "ac", "ss_hot", LOG)
    if log is None:
        (tmp_path / "spec" / "ac" / "tt_room").mkdir()
    else:
        write_log(tmp_path, "ac", "tt_room", log)
    with pytest.raises(FAILED):
        study.figures(tmp_path, "ac", ["dc_gain_db", "ugf_mhz"])


FALSE_POINT = ("Error: cmfb: false operating point at the low edge of a 1 V range: output common mode 0.579541 V "
               "is -0.220459 V from VCM\n")


def test_figures_keeps_a_false_point_run_as_void_when_asked(tmp_path):
    write_log(tmp_path, "ac", "ss_hot", LOG)
    write_log(tmp_path, "ac", "tt_room", FALSE_POINT)
    found = study.figures(tmp_path, "ac", ["dc_gain_db", "ugf_mhz"], voids=True)
    assert found["tt_room"] == {study.VOID: FALSE_POINT.strip()}
    assert found["ss_hot"] == {"dc_gain_db": 61.234, "ugf_mhz": 12.5}
    with pytest.raises(StudyError, match="false operating point"):
        study.figures(tmp_path, "ac", ["dc_gain_db", "ugf_mhz"])


@pytest.mark.parametrize("log", [FALSE_POINT + "Error: no such vector vdb(outp)\n",
                                 "Error: no such vector vdb(outp)\n" + FALSE_POINT])
def test_figures_fails_on_a_false_point_run_with_another_error(tmp_path, log):
    write_log(tmp_path, "ac", "tt_room", log)
    with pytest.raises(StudyError, match="vdb" if log.startswith("Error: no") else "false operating point"):
        study.figures(tmp_path, "ac", ["dc_gain_db", "ugf_mhz"], voids=True)


def test_figures_fails_without_a_run(tmp_path):
    (tmp_path / "spec" / "ac").mkdir(parents=True)
    with pytest.raises(StudyError):
        study.figures(tmp_path, "ac", ["dc_gain_db"])
    write_log(tmp_path, "ac", "tt_room_sample_0", LOG)
    with pytest.raises(StudyError):
        study.figures(tmp_path, "ac", ["dc_gain_db"])


# corners and spreads

def test_by_corner_drops_the_parameters():
    runs = {"tt_room_vdd_1.8": {"current_ua": 300.0}, "ss_hot_gain_floor_db_54": {"current_ua": 280.0}}
    assert study.by_corner(runs) == {"tt_room": {"current_ua": 300.0}, "ss_hot": {"current_ua": 280.0}}


def test_by_corner_fails_on_two_runs_of_a_corner():
    with pytest.raises(StudyError):
        study.by_corner({"tt_room_vdd_1.62": {}, "tt_room_vdd_1.8": {}})


@pytest.mark.parametrize("folder", ["nokit_room", "tt", "ff_warm_vdd_1.8"])
def test_by_corner_fails_on_a_folder_of_no_corner(folder):
    with pytest.raises(StudyError):
        study.by_corner({folder: {}})


@pytest.mark.parametrize("values", [[1.0, 2.0, 6.0], [6.0, 2.0, 1.0]])
def test_spread_against_hand_values(values):
    # deviations -2, -1 and 3 from a mean of 3, so the sample variance is 14 / 2
    least, mean, sigma, greatest = study.spread(values)
    assert (least, greatest) == (1.0, 6.0)
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(math.sqrt(7))


@pytest.mark.parametrize("values", [[1.0], []])
def test_spread_needs_two_samples(values):
    with pytest.raises(StudyError):
        study.spread(values)


# area

def test_sense_area_adds_the_strips_and_bridges():
    pairs, resistors = study.sense_area("pairs"), study.sense_area("resistors")
    assert resistors - pairs == pytest.approx(2 * 791 * 0.56 + 2 * 3.48 ** 2, abs=0.01)
    assert resistors - pairs == pytest.approx(910.14, abs=0.01)
    assert 0 < pairs < 2000


def test_sense_area_rejects_an_unknown_sensor():
    with pytest.raises((StudyError, ValueError)):
        study.sense_area("resistor")


# tables

def results():
    def sensor(offset, ranges):
        return {
            "ac": {corner: {"dc_gain_db": 60 + offset + index} for index, corner in enumerate(("tt_room", "ss_hot"))},
            "cmfb": {corner: {"cm_phase_margin_deg": 70.0 + offset, "cm_ugf_mhz": 20.0 + index,
                              "cm_dc_gain_db": 40.0, "cm_gain_low_edge_db": 31.0 + offset,
                              "cm_gain_high_edge_db": 33.0 + offset}
                     for index, corner in enumerate(("tt_room", "ss_hot"))},
            "swing": {corner: {"range_vpp": 1.1 + offset / 100, "cm_low_edge_v": 0.45, "cm_high_edge_v": 1.35}
                      for corner in ("tt_room", "ss_hot")},
            "doubled": {corner: {"current_ua": 400.0 + offset + index}
                        for index, corner in enumerate(study.SUPPLY_CORNERS)},
            "mismatch": [{"range_vpp": value, "cm_low_edge_v": 0.4 + value / 10, "cm_high_edge_v": 1.3}
                         for value in ranges],
            "area": 300.0 + offset * 1000,
        }

    scan = {(legs, side): {"tt_room": {"cm_phase_margin_deg": 50.0 + legs + side},
                           "ss_hot": {"cm_phase_margin_deg": 49.0 + legs + side}}
            for legs in study.SCAN_LEGS for side in study.SCAN_SIDES}
    return {"pairs": sensor(0, [0.999, 1.001, 1.2]),
            "resistors": sensor(5, [0.95, 1.0, 0.9999, 1.0001]),
            "core": {"tt_room": {"dc_gain_db": 66.0}, "ss_hot": {"dc_gain_db": 64.5}},
            "scan": scan}


def test_corner_rows_hold_each_figure():
    rows = study.corner_rows(results())[2:]
    assert len(rows) == 4
    assert rows[0].startswith("| tt_room | pairs | 60.00 | 66.00 | 70.0 | 20.0 | 40.0 / 31.0 / 33.0 | 1.100 ")
    assert rows[3].startswith("| ss_hot | resistors | 66.00 | 64.50 | 75.0 | 21.0 | 40.0 / 36.0 / 38.0 | 1.150 ")
    assert all(row.endswith("| 0.450, 1.350 |") for row in rows)


def test_summary_rows_count_the_short_samples():
    rows = study.summary_rows(results())[2:]
    assert rows == ["| pairs | 300 | 400.0 / 401.0 / 402.0 | 1 of 3 |",
                    "| resistors | 5300 | 405.0 / 406.0 / 407.0 | 2 of 4 |"]


def test_mismatch_rows_and_report():
    rows = study.mismatch_rows(results())[2:]
    assert len(rows) == 6
    assert rows[0] == "| pairs | range_vpp | 0.999 | 1.067 | 0.1155 | 1.200 |"
    assert rows[3].startswith("| resistors | range_vpp | 0.950 |")

    report = study.report(results())
    assert report.count("\n\n") == 4
    assert len(report.splitlines()) == 6 + 4 + 4 + 8 + 5 + 4


# the budget: gain with the sensor and the common-mode phase margin, each at its worst corner

def budgeted(gain, margin, gain_order=(0.5, 0.0), margin_order=(0.0, 2.0)):
    found = results()
    for corner, extra in zip(("tt_room", "ss_hot"), gain_order):
        found["resistors"]["ac"][corner] = {"dc_gain_db": gain + extra}
    for corner, extra in zip(("tt_room", "ss_hot"), margin_order):
        found["resistors"]["cmfb"][corner]["cm_phase_margin_deg"] = margin + extra
    return study.budget_rows(found)[3]


@pytest.mark.parametrize("gain_order, margin_order, corners", [
    ((0.5, 0.0), (0.0, 2.0), ("ss_hot", "tt_room")),
    ((0.0, 0.5), (2.0, 0.0), ("tt_room", "ss_hot")),
])
def test_budget_takes_each_worst_corner_in_either_order(gain_order, margin_order, corners):
    row = budgeted(66.0, 55.0, gain_order, margin_order)
    assert row == f"| resistors | 66.00 ({corners[0]}) | 55.0 ({corners[1]}) | 66 dB, 55 deg | meets |"


@pytest.mark.parametrize("gain, margin", [(65.99, 60.0), (70.0, 54.99)])
def test_budget_just_missed_is_a_miss(gain, margin):
    assert budgeted(gain, margin).endswith("| misses |")


def test_budget_with_a_void_run_is_a_miss():
    found = results()
    found["resistors"]["cmfb"]["ss_hot"] = {study.VOID: "Error: cmfb: false operating point"}
    row = study.budget_rows(found)[3]
    assert row == "| resistors | 65.00 (tt_room) | 75.0 (tt_room), 1 void | 66 dB, 55 deg | misses |"


def test_scan_rows_hold_each_worst_corner():
    rows = study.scan_rows(results())
    assert rows[0] == "| Resistors | 1.5 um bridges | 2 um bridges | 2.5 um bridges | 3 um bridges |"
    assert rows[2] == "| 6 legs, 5.00 MOhm | 56.5 (ss_hot) | 57.0 (ss_hot) | 57.5 (ss_hot) | 58.0 (ss_hot) |"
    assert rows[4].startswith("| 12 legs, 10.00 MOhm | 62.5 (ss_hot) |")


def test_scan_side_all_void_shows_void():
    found = results()
    found["scan"][9, 2.0] = {corner: {study.VOID: "Error: cmfb: false operating point"} for corner in ("tt_room", "ss_hot")}
    assert "| void, 2 void |" in study.scan_rows(found)[3]


def test_scan_text_swaps_only_the_sensor_network(tmp_path):
    original = block.SIZING.read_text()
    text = study.scan_text(9, 2.5)
    assert "length = 1017.0\nlegs = 9\nbridge_side = 2.50\n" in text
    assert len(text.splitlines()) == len(original.splitlines())
    assert sum(old != new for old, new in zip(original.splitlines(), text.splitlines())) == 3
    garbled = tmp_path / "sizing.toml"
    garbled.write_text(original.replace("legs = ", "leg_count = "))
    with pytest.raises(StudyError):
        study.scan_text(9, 2.5, sizing=garbled)


@pytest.mark.parametrize("sensor, bench, corner", [
    ("pairs", "swing", "ss_hot"),
    ("resistors", "ac", "tt_room"),
    ("resistors", "doubled", "tt_hot"),
])
def test_report_fails_on_a_missing_corner(sensor, bench, corner):
    found = results()
    del found[sensor][bench][corner]
    with pytest.raises(StudyError):
        study.report(found)


@pytest.mark.parametrize("drop", ["key", "corner"])
def test_report_fails_on_a_missing_scan_run(drop):
    found = results()
    if drop == "key":
        del found["scan"][12, 3.0]
    else:
        del found["scan"][6, 1.5]["ss_hot"]
    with pytest.raises(StudyError):
        study.report(found)


def test_void_runs_show_in_every_table_and_are_listed():
    found = results()
    found["pairs"]["cmfb"]["ss_hot"] = {study.VOID: "Error: cmfb: false operating point at ss_hot"}
    found["pairs"]["doubled"]["tt_cold"] = {study.VOID: "Error: supply: false operating point"}
    found["resistors"]["mismatch"].append({study.VOID: "Error: swing: false operating point at a sweep of -0.4 V"})
    rows = study.corner_rows(found)[2:]
    assert rows[2] == "| ss_hot | pairs | 61.00 | 64.50 | void | void | void | 1.100 | 0.450, 1.350 |"
    assert study.summary_rows(found)[2:] == ["| pairs | 300 | void / 401.0 / 402.0 | 1 of 3 |",
                                             "| resistors | 5300 | 405.0 / 406.0 / 407.0 | 2 of 5, and 1 void |"]
    # the spread is over the four samples that gave figures: a mean of 3.95 / 4
    assert study.mismatch_rows(found)[5].startswith("| resistors | range_vpp | 0.950 | 0.988 |")
    report = study.report(found)
    assert report.endswith("Runs voided for a false operating point:\n"
                           "- pairs, cmfb at ss_hot: Error: cmfb: false operating point at ss_hot\n"
                           "- pairs, doubled at tt_cold: Error: supply: false operating point\n"
                           "- resistors, mismatch sample 5: Error: swing: false operating point at a sweep of -0.4 V\n")


@pytest.mark.parametrize("valued", [0, 1])
def test_mismatch_rows_are_void_with_fewer_than_two_samples(valued):
    found = results()
    samples = found["pairs"]["mismatch"]
    found["pairs"]["mismatch"] = samples[:valued] + [{study.VOID: "Error: swing: false operating point"}] * 2
    rows = study.mismatch_rows(found)[2:]
    assert rows[:3] == [f"| pairs | {name} | void | void | void | void |"
                        for name in ("range_vpp", "cm_low_edge_v", "cm_high_edge_v")]
    assert rows[3].startswith("| resistors | range_vpp | 0.950 |")
    short = int(valued and samples[0]["range_vpp"] < 1)
    assert study.summary_rows(found)[2].endswith(f"| {short} of {valued + 2}, and 2 void |")
