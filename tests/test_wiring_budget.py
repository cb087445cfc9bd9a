import pytest

from rombic import ngspice
from rombic.blocks import ota as block
from rombic.sizing import ota as sizing
from rombic.studies import wiring
from rombic.studies.wiring import WiringError
from tests.cases.benches import deck_text, run_ota
from tests.cases.ota import HAND, hand_ota


def test_budget_names_every_net_the_issue_lists():
    load = wiring.budget()
    assert load == sizing.WIRING_FF
    assert load["FP"] == load["FN"] == 25.0
    assert all(load[net] <= 3.0 for net in ("YAP", "YBP", "MBP", "YAN", "YBN", "MBN"))


def test_budgeted_load_keeps_the_phase_margin_at_the_three_corners(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(block.netlist())
    found = wiring.run(tmp_path / "wiring", netlist, jobs=2)
    print("\n".join(wiring.table(found)))
    assert set(found) == {"budget", "budget, GCP and GCN bare"}
    assert wiring.shortfalls(found) == []


def phase_margin(tmp_path, name, netlist_text):
    path = tmp_path / f"{name}.spice"
    path.write_text(netlist_text)
    log = run_ota(deck_text("ac"), tmp_path / name, f"ac bench, {name}", [path])
    (value,) = ngspice.figures(log, "phase_margin_deg")
    return value


def test_load_on_an_inner_net_acts_as_the_same_capacitance_drawn_inside(tmp_path):
    # the hand OTA's extra pole is RPOLE with CPOLE on its inner net slow; 1 pF more there must read as
    # CPOLE made 1 pF larger, and lower the margin
    loaded = phase_margin(tmp_path, "loaded", wiring.loaded_netlist(hand_ota(), {"slow": 1000.0}))
    drawn = phase_margin(tmp_path, "drawn", hand_ota(cpole=HAND["cpole"] + 1e-12))
    bare = phase_margin(tmp_path, "bare", hand_ota())
    print(f"bare {bare:.3f} deg, loaded {loaded:.3f} deg, drawn inside {drawn:.3f} deg")
    assert loaded == pytest.approx(drawn, abs=0.01)
    assert bare - loaded > 5


OTA = """\
.subckt ota VDD VSS OUTP
XM1 FP G VSS VSS nfet
R1 FP OUTP 1k
.ends ota
"""


def test_load_goes_on_port_and_inner_nets_by_their_names():
    text = wiring.loaded_netlist(OTA, {"FP": 25.0, "OUTP": 15.0})
    assert "CWIRE_FP FP VSS 25f\nCWIRE_OUTP OUTP VSS 15f\n.ends ota" in text
    # the OTA keeps its own subcircuit and every line of it, so its nets keep the names the node sets give
    assert text.count(".subckt ota ") == 1 and text.count(".ends ota") == 1
    assert [line for line in text.splitlines() if not line.startswith(("CWIRE_", "* the wiring"))] == OTA.splitlines()


def test_load_on_a_booster_net_names_it_through_its_tile():
    ota = OTA.replace("R1 FP OUTP 1k\n", "R1 FP OUTP 1k\nXbooster_p A B ota_booster\n")
    text = wiring.loaded_netlist(ota, {"YAP": 3.0})
    assert "CWIRE_YAP xbooster_p.ya VSS 3f" in text


@pytest.mark.parametrize("text, load, words", [
    (OTA, {"FQ": 25.0}, "no net FQ"),
    (OTA, {"YAP": 3.0}, "no net YAP"),
    (OTA.replace("ota", "amp"), {"FP": 25.0}, "no subcircuit ota"),
    (OTA.replace(".ends ota\n", ""), {"FP": 25.0}, "no subcircuit ota"),
    ("", {"FP": 25.0}, "no subcircuit ota"),
])
def test_load_refuses_what_it_cannot_load(text, load, words):
    with pytest.raises(WiringError, match=words):
        wiring.loaded_netlist(text, load)


@pytest.mark.parametrize("text, words", [
    ("candidate = 'boosted'\n", "no \\[wiring\\] table"),
    ("[wiring]\n", "no \\[wiring\\] table"),
    ("[wiring]\nFP = -1.0\n", "wiring of FP is -1.0"),
    ("[wiring]\nFP = 'many'\n", "wiring of FP is 'many'"),
    ("[wiring\nFP = 1.0\n", "cannot read"),
])
def test_missing_or_garbled_budget_fails(tmp_path, text, words):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(WiringError, match=words):
        wiring.budget(path)


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(WiringError, match="cannot read"):
        wiring.budget(tmp_path / "nothing.toml")


@pytest.mark.parametrize("margins, missed", [
    ((62.0, 70.0), 0),
    ((61.99, 70.0), 1),
    ((70.0, 61.99), 1),
    ((61.0, 60.0), 2),
])
def test_shortfall_just_under_the_target_in_either_case(margins, missed):
    found = {"budget": {"fs_hot": (90.0, margins[0])}, "bare": {"fs_hot": (91.0, margins[1])}}
    assert len(wiring.shortfalls(found)) == missed
