import pytest

from rombic.checks import wiring
from rombic.checks.wiring import ExtractedError

# a hand-made extraction: YA couples 2 fF to VDD and 0.5 fF to YB, and carries 1 fF between its own pieces
NETLIST = """* ota_booster, extracted by Magic
.subckt ota_booster GC F VFR T VCP VBP VDD VSS
X0 ya__a_1t0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
Cw0 ya__a_1n0 VDD__label6xn1 2e-15
Cw1 ya__a_1n0 yb__b_2n0 0.5f
Cw2 ya__a_1n0 ya__a_1n3 1e-15
Cw3 mb VSS 1.25e-15
.ends ota_booster
"""

BUDGET = {"YAP": 3.0, "YAN": 3.0, "YBP": 3.0, "YBN": 3.0, "MBP": 3.0, "MBN": 3.0}


def test_each_capacitor_between_two_nets_counts_for_both():
    found = wiring.net_wiring(NETLIST)
    assert found == pytest.approx({"YA": 2.5, "VDD": 2.0, "YB": 0.5, "MB": 1.25, "VSS": 1.25})


@pytest.mark.parametrize("line, words", [
    ("Cw9 ya__a VSS 3x", "not a number"),
    ("Cw9 ya__a VSS", "two nodes and a value"),
    ("+ 1e-15", "continued line"),
])
def test_garbled_capacitor_fails(line, words):
    with pytest.raises(ExtractedError, match=words):
        wiring.net_wiring(NETLIST.replace(".ends", f"{line}\n.ends"))


def test_netlist_without_capacitors_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("C"))
    with pytest.raises(ExtractedError, match="no capacitor"):
        wiring.net_wiring(text)


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_tile_net_takes_the_lesser_budget_of_its_two_ota_nets_in_either_order(first, second):
    table = {**BUDGET, "YAP": first, "YAN": second}
    assert wiring.limits("ota_booster", table)["YA"] == 3.0


def test_missing_budget_entry_fails():
    table = {net: value for net, value in BUDGET.items() if net != "MBN"}
    with pytest.raises(ExtractedError, match="no MBN"):
        wiring.limits("ota_booster", table)


@pytest.mark.parametrize("value, failures", [(3.0, 0), (3.001, 1)])
def test_net_just_past_its_budget_fails(value, failures):
    found = {"YA": value, "YB": 1.0, "MB": 1.0}
    assert len(wiring.differences(found, wiring.limits("ota_booster", BUDGET))) == failures


def test_tile_net_missing_from_the_extraction_fails():
    assert wiring.differences({"YA": 1.0, "YB": 1.0}, wiring.limits("ota_booster", BUDGET)) == [
        "MB: not in the extracted netlist"]


def write_sizing(path, value):
    lines = ["[wiring]"] + [f"{net} = {value if net.startswith('YA') else 3.0}" for net in BUDGET]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("budget, status", [(2.495, 1), (2.5, 0)])
def test_command_exits_by_what_it_found(tmp_path, budget, status):
    netlist = tmp_path / "ota_booster.spice"
    netlist.write_text(NETLIST)
    sizing = write_sizing(tmp_path / "sizing.toml", budget)
    assert wiring.main(["ota_booster", "--netlist", str(netlist), "--sizing", str(sizing)]) == status


def test_command_on_a_missing_netlist_exits_apart_from_a_miss(tmp_path):
    sizing = write_sizing(tmp_path / "sizing.toml", 3.0)
    code = wiring.main(["ota_booster", "--netlist", str(tmp_path / "none.spice"), "--sizing", str(sizing)])
    assert code == wiring.UNREAD


def test_the_whole_ota_reads_its_folding_nodes_and_each_booster_tiles_inner_nets_by_their_flat_names():
    text = """* ota, extracted by Magic
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMX
Cw1 fp__a_n1 VSS 2.0e-14
Cw2 xbooster_p_ya__a1 fp__a_n1 1.0e-15
Cw3 XBOOSTER_N_MB VDD__label6xn1 4.0e-15
.ends ota
"""
    table = {"FP": 25.0, "FN": 25.0, "GCP": 5.0, "GCN": 5.0, "YAP": 3.0, "YBP": 3.0, "MBP": 3.0, "YAN": 3.0,
             "YBN": 3.0, "MBN": 3.0}
    found = wiring.net_wiring(text)
    allowed = wiring.limits("ota", table)
    assert allowed["FP"] == 25.0 and allowed["XBOOSTER_N_MB"] == 3.0
    assert found["FP"] == pytest.approx(21.0) and found["XBOOSTER_P_YA"] == pytest.approx(1.0)
    failures = wiring.differences(found, allowed)
    assert "XBOOSTER_N_MB: 4.000 fF of wiring, over the budget of 3 fF" in failures
    assert "FN: not in the extracted netlist" in failures and not any(line.startswith("FP:") for line in failures)
