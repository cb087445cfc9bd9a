"""The OTA benches refuse a false operating point: node sets on every OTA deck, a check of the output common mode
that voids the run, and the swing sweep continued from its centre. The cases of the design review's findings
19, 21 and 22."""

import re
import tomllib
from pathlib import Path

import pytest

from rombic import ngspice
from rombic.blocks import ota as block
from rombic.studies import cmfb_study, wiring
from rombic.sizing.ota import SENSE_OHMS_PER_UM
from tests.cases.benches import BENCHES, OTA_FIGURES, deck_text, printed, run_ota, write_cell
from tests.cases.ota import hand_ota
from tests.cases.slew import operating_point_deck
from tests.cases.swing import swing_ota, with_floor

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SENSOR_10MEG = CASES / "sizing_sensor_10meg.toml"
VCM = 0.8

OTA_INSTANCE = re.compile(r"^(X\w+)((?: \S+){10}) ota$", re.MULTILINE)


def ota_decks():
    """Every deck of the project that instantiates the OTA, by a name for the test."""
    decks = {path.stem: path.read_text() for path in sorted(BENCHES.glob("*.sp"))}
    decks |= {f"cases/{path.stem}": path.read_text() for path in sorted(CASES.glob("*.sp"))}
    decks["cases/slew operating point"] = operating_point_deck(["xm1"])
    return {name: text for name, text in decks.items() if OTA_INSTANCE.search(text)}


def node_sets(text):
    """{node: value} of every .nodeset line of a deck."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".nodeset"):
            for node, value in re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", line, flags=re.IGNORECASE):
                found[node.lower()] = float(value)
    return found


def run_bench(bench, folder, ota_text, **options):
    text = deck_text(bench)
    if bench == "swing":
        text = with_floor(text, 54)
    options.setdefault("vdd", 1.8 if bench == "supply" else 1.62)
    return run_ota(text, folder, f"{bench} bench", [write_cell(folder, ota_text)], **options)


def void_message(bench, folder, ota_text):
    """The false-point lines of a run that must be void; it must print none of its figures."""
    with pytest.raises(ngspice.SimulationError):
        run_bench(bench, folder, ota_text)
    log = (folder / "run" / "ngspice.log").read_text()
    assert printed(log, OTA_FIGURES[bench]) == {}
    lines = [line for line in log.splitlines() if "false operating point" in line]
    assert lines and all(line.startswith(f"Error: {bench}: false operating point") for line in lines), lines
    return lines


def stray_of(line):
    """The output common mode and its distance from VCM that a false-point line names, in V."""
    match = re.search(r"output common mode (\S+) V is (\S+) V from VCM", line)
    assert match, line
    return float(match.group(1)), float(match.group(2))


# every deck carries the node sets and the check

def test_the_inventory_holds_every_bench_and_case_deck():
    names = set(ota_decks())
    assert set(OTA_FIGURES) <= names
    assert {"cases/ota_open_loop", "cases/swing_open_loop", "cases/offset_open_loop",
            "cases/slew operating point"} <= names


@pytest.mark.parametrize("name", sorted(ota_decks()))
def test_every_ota_deck_sets_its_nodes_near_vcm_and_checks_the_common_mode(name):
    text = ota_decks()[name]
    assert re.search(r"^VREF vcm 0 0\.8$", text, flags=re.MULTILINE), "VCM is not the 0.8 V the node sets give"
    sets = node_sets(text)
    for instance, nets in OTA_INSTANCE.findall(text):
        outp, outn = nets.split()[4:6]
        for node in (outp, outn, f"{instance}.sm"):
            assert sets.get(node.lower()) == VCM, f"{name}: no node set of {node} at VCM"
    assert re.search(r"(>|\bgt) 0\.2$", text, flags=re.MULTILINE), f"{name}: no check of the common mode against 0.2 V"
    assert "false operating point" in text
    # the open-loop swing deck keeps gmin stepping, for the reason its comment gives
    if name != "cases/swing_open_loop":
        assert re.search(r"^\.options gminsteps=0$", text, flags=re.MULTILINE), f"{name}: gmin stepping is left on"


def test_the_studies_run_only_the_committed_benches():
    # make cmfb-study and make wiring-budget have no decks of their own: they run these benches through
    # signoff sim, so they carry the same node sets and checks
    config = tomllib.loads((ROOT / "signoff" / "ota.toml").read_text())
    decks = {bench["name"]: bench["deck"] for bench in config["bench"]}
    assert decks == {name: f"benches/{name}.sp" for name in OTA_FIGURES}


def test_the_wiring_budget_keeps_the_sense_node_where_the_node_sets_name_it():
    text = wiring.loaded_netlist(block.netlist(), wiring.budget())
    body = re.search(r"^\.subckt ota .*?^\.ends ota$", text, flags=re.MULTILINE | re.DOTALL).group(0)
    assert re.search(r"^X\S+ OUTP SM VSS ota_sense_resistor$", body, flags=re.MULTILINE)
    assert "CWIRE_FP FP VSS" in body and "CWIRE_YAP xbooster_p.ya VSS" in body


# planted false points on behavioural OTAs

@pytest.mark.parametrize("bench", ["ac", "cmfb", "supply", "noise", "slew", "offset"])
@pytest.mark.parametrize("shift", [0.21, -0.21])
def test_operating_point_just_past_the_limit_voids_the_run(tmp_path, bench, shift):
    (line, *_) = void_message(bench, tmp_path, hand_ota(cm_shift=repr(shift)))
    cm, stray = stray_of(line)
    assert stray == pytest.approx(shift, abs=0.005)
    assert cm == pytest.approx(VCM + stray, abs=1e-4)


@pytest.mark.parametrize("bench", ["ac", "cmfb", "supply", "noise", "slew", "offset"])
@pytest.mark.parametrize("shift", [0.19, -0.19])
def test_operating_point_just_inside_the_limit_gives_its_figures(tmp_path, bench, shift):
    log = run_bench(bench, tmp_path, hand_ota(cm_shift=repr(shift)))
    assert "false operating point" not in log
    assert sorted(printed(log, OTA_FIGURES[bench])) == sorted(OTA_FIGURES[bench])


@pytest.mark.parametrize("edge, sign", [("high", 1), ("low", -1)])
def test_cmfb_checks_each_of_its_three_operating_points(tmp_path, edge, sign):
    # the common mode strays 0.3 V only where the differential output is 0.5 V on the named side
    shift = f"0.3 * (1 + tanh(20 * ({sign} * V(OUTP,OUTN) - 0.3))) / 2"
    (line,) = void_message("cmfb", tmp_path, hand_ota(cm_shift=shift))
    assert f"at the {edge} edge of a 1 V range" in line
    assert stray_of(line)[1] == pytest.approx(0.3, abs=0.01)


def test_slew_checks_every_timepoint_and_names_the_first_false_one(tmp_path):
    # the common mode leaves VCM from 40 ns on, after a true operating point
    (line,) = void_message("slew", tmp_path, hand_ota(cm_shift="0.3 * (1 + tanh((time - 40n) / 1n)) / 2"))
    at = float(re.search(r"false operating point at (\S+) s", line).group(1))
    assert 40e-9 < at < 85e-9
    assert 0.2 < stray_of(line)[1] < 0.21


def test_planted_false_point_in_the_swing_sweep_voids_the_run_and_names_it(tmp_path):
    # finding 19's false point: at one sweep point the output common mode drops under ground
    (line,) = void_message("swing", tmp_path, swing_ota(jump=-1.18, jump_at=-0.4))
    assert "at a sweep of -0.4 V" in line
    cm, stray = stray_of(line)
    assert -0.42 < cm < -0.38
    assert stray == pytest.approx(cm - VCM, abs=1e-6)


@pytest.mark.parametrize("offset", [0.21, -0.21])
def test_swing_common_mode_just_past_the_limit_voids_every_point(tmp_path, offset):
    lines = void_message("swing", tmp_path, swing_ota(cm_slope=0.0, cm_bow=0.0, cm_offset=offset))
    assert len(lines) == 49
    assert "at a sweep of -1.2 V" in lines[0] and "at a sweep of 1.2 V" in lines[-1]
    assert all(stray_of(line)[1] == pytest.approx(offset, abs=1e-6) for line in lines)


@pytest.mark.parametrize("offset", [0.19, -0.19])
def test_swing_common_mode_just_inside_the_limit_gives_the_figures(tmp_path, offset):
    log = run_bench("swing", tmp_path, swing_ota(cm_slope=0.0, cm_bow=0.0, cm_offset=offset))
    figures = printed(log, OTA_FIGURES["swing"])
    assert sorted(figures) == sorted(OTA_FIGURES["swing"])
    assert figures["cm_low_edge_v"][0] == pytest.approx(VCM + offset, abs=1e-6)


# the product OTA through signoff sim, as sign-off runs it

def simulate(tmp_path, sizing, benches, *options):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(block.netlist(sizing))
    return cmfb_study.simulate(netlist, benches, tmp_path / "sim", "-j", "2", *options)


def test_finding_19_sample_reads_over_1_3_vpp(tmp_path):
    # seed 91226, sample 20 at ss_hot read 0.636 Vpp when a DC sweep point settled with the output common
    # mode at -0.38 V; continued from the centre it reads 1.433 Vpp
    out = simulate(tmp_path, block.SIZING, ["swing"], "--corner", "ss_hot", "--samples", "20", "--seed", "91226",
                   "--at", "gain_floor_db=54")
    samples = cmfb_study.figures(out, "swing", OTA_FIGURES["swing"], samples=True)
    assert len(samples) == 20
    (sample_20,) = [values for folder, values in samples.items() if folder.endswith("_sample_912260020")]
    print(f"seed 91226, sample 20 at ss_hot: {sample_20['range_vpp']:.4f} Vpp")
    assert sample_20["range_vpp"] > 1.3


def test_10_mohm_sensor_runs_the_nominal_benches_with_no_void(tmp_path):
    # with the sensor at 10 MOhm the ac bench settled at tt_hot with SM at -4.6e14 V and the outputs at the rail
    corners = ("tt_hot", "sf_cold", "ff_hot")
    out = simulate(tmp_path, SENSOR_10MEG, ["ac", "cmfb", "swing"], "--corner", ",".join(corners))
    for bench in ("ac", "cmfb", "swing"):
        runs = cmfb_study.by_corner(cmfb_study.figures(out, bench, OTA_FIGURES[bench]))
        assert sorted(runs) == sorted(corners), bench
        for corner, values in runs.items():
            print(f"10 MOhm sensor, {bench} at {corner}: " + ", ".join(f"{k} {v:.4g}" for k, v in values.items()))


def test_the_10_mohm_case_holds_a_10_mohm_sensor():
    case = tomllib.loads(SENSOR_10MEG.read_text())
    assert case["sensor_network"]["length"] == 1356.0 and case["sensor_network"]["legs"] == 12
    # R of a res_xhigh_po_0p35 strip at the sizing's nominal ohms per um
    assert case["sensor_network"]["length"] * SENSE_OHMS_PER_UM == pytest.approx(10e6, rel=0.01)
    netlist = block.netlist(SENSOR_10MEG)
    assert netlist.count("sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=113\n") == 12
