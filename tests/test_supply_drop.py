from pathlib import Path

import pytest

from rombic.checks import supply_drop
from rombic.checks.supply_drop import SupplyDropError, Worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "supply_drop"
SCHEMATIC = CASES / "schematic.spice"
INSIDE = (CASES / "inside.spice").read_text()
TWO_CELLS = (CASES / "two_cells.spice").read_text()
# a line put in before .ends stands at the line number of .ends
ADDED = INSIDE.splitlines().index(".ends ota") + 1

# a hand-made extraction without a run: a 3 um dummy that fits both cells, between the two cells' own dummies
AMBIGUOUS = """* ota
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMX
X0 VDD__a1 VDD__a1 VDD__a1 VDD__a1 sky130_fd_pr__pfet_01v8 w=1 l=1
X1 VDD__c1 VDD__c1 VDD__c1 VDD__c1 sky130_fd_pr__pfet_01v8 w=2 l=1
X2 VDD__d1 VDD__d1 VDD__d1 VDD__d1 sky130_fd_pr__pfet_01v8 w=3 l=1
Rw0 VDD__d1 VDD__a1 {left}
Rw1 VDD__d1 VDD__c1 {right}
Rw2 VDD VDD__a1 1
.ends ota
"""


def run(tmp_path, text, capsys, schematic=SCHEMATIC):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(text)
    status = supply_drop.main(["--netlist", str(netlist), "--schematic", str(schematic),
                               "--bench", str(ROOT / "benches" / "supply.sp"),
                               "--limits", str(ROOT / "signoff" / "ota.limits.toml"),
                               "--out", str(tmp_path / "run")])
    output = capsys.readouterr()
    return status, output.out, output.err


def placed():
    return supply_drop.flatten(supply_drop.read_subcircuits(SCHEMATIC.read_text()))


def test_drops_of_exactly_1_mv_pass(tmp_path, capsys):
    status, out, err = run(tmp_path, INSIDE, capsys)
    assert status == 0, err
    assert "worst drop on VDD: left, 1.000 mV at VDD__a1" in out
    assert "worst rise on VSS: left, 1.000 mV at VSS__b1" in out


@pytest.mark.parametrize("line, past, words", [
    ("Rw0 VDD VDD__a1 1000", "Rw0 VDD VDD__a1 1001", "left: 1.000999 mV drop below the VDD pin at VDD__a1"),
    ("Rw3 VSS__b1 VSS 100", "Rw3 VSS__b1 VSS 100.1", "left: 1.001000 mV rise above the VSS pin at VSS__b1"),
])
def test_drop_just_past_1_mv_fails_naming_cell_piece_and_value(tmp_path, capsys, line, past, words):
    status, _, err = run(tmp_path, INSIDE.replace(line, past), capsys)
    assert status == 1
    assert words in err
    assert "FAILED on 1 item" in err


@pytest.mark.parametrize("left, right, worst, other", [
    ("2000", "500", "left", "right"),
    ("500", "2000", "right", "left"),
])
def test_worse_of_two_cells_is_named_in_either_order(tmp_path, capsys, left, right, worst, other):
    text = TWO_CELLS.replace("Rw0 VDD VDD__a1 2000", f"Rw0 VDD VDD__a1 {left}")
    text = text.replace("Rw1 VDD__a1 VCM 998000", f"Rw1 VDD__a1 VCM {1_000_000 - int(left)}")
    text = text.replace("Rw2 VDD VDD__c1 500", f"Rw2 VDD VDD__c1 {right}")
    text = text.replace("Rw3 VDD__c1 VCM 999500", f"Rw3 VDD__c1 VCM {1_000_000 - int(right)}")
    status, out, err = run(tmp_path, text, capsys)
    assert status == 1
    assert f"worst drop on VDD: {worst}, 2.000 mV" in out
    assert f"{worst}: 2.000000 mV drop below the VDD pin" in err
    assert f"{other}:" not in err


def test_missing_netlist_fails(tmp_path, capsys):
    status = supply_drop.main(["--netlist", str(tmp_path / "none.spice"), "--schematic", str(SCHEMATIC),
                               "--out", str(tmp_path / "run")])
    assert status == supply_drop.UNREAD
    assert "none.spice" in capsys.readouterr().err


def test_netlist_without_supply_ports_fails(tmp_path, capsys):
    text = INSIDE.replace(".subckt ota VDD VSS INP", ".subckt ota INP")
    status, _, err = run(tmp_path, text, capsys)
    assert status == supply_drop.UNREAD
    assert "has no VDD or VSS port" in err


@pytest.mark.parametrize("line, words", [
    ("Q0 OUTP VCM VSS npn", "a line of kind 'Q' is not read"),
    ("Rw9 OUTP VCM 1k", "'1k' is not a number"),
    ("Rw9 OUTP VCM", "a resistor or capacitor needs two nodes and a value"),
    ("+ w=1", "a continued line is not read"),
    ("X9 VDD sky130_fd_pr__pfet_01v8 w=1", "an instance needs two nodes or more"),
    ("X9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 VDD", "an instance needs"),
])
def test_garbled_line_fails(tmp_path, capsys, line, words):
    status, _, err = run(tmp_path, INSIDE.replace(".ends ota", f"{line}\n.ends ota"), capsys)
    assert status == supply_drop.UNREAD
    assert f"line {ADDED}: {words}" in err


def test_netlist_without_ends_fails():
    with pytest.raises(SupplyDropError, match="has no .ends"):
        supply_drop.read_extraction(INSIDE.replace(".ends ota", ""))


def test_ngspice_error_fails(tmp_path, capsys):
    text = INSIDE.replace(".ends ota", "X9 OUTP OUTP VSS VSS sky130_fd_pr__nfet_nokit w=1 l=1\n.ends ota")
    status, _, err = run(tmp_path, text, capsys)
    assert status == supply_drop.UNREAD
    assert "ngspice failed" in err


def test_false_operating_point_fails(tmp_path, capsys):
    status, _, err = run(tmp_path, INSIDE.replace("Rw4 OUTP VCM 1000", "Rw4 OUTP VSS 1000"), capsys)
    assert status == supply_drop.UNREAD
    assert "false operating point" in err


def test_ngspice_missing_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, _, err = run(tmp_path, INSIDE, capsys)
    assert status == supply_drop.UNREAD
    assert "ngspice is not on PATH" in err


def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, _, err = run(tmp_path, INSIDE, capsys)
    assert status == supply_drop.UNREAD
    assert "nokit" in err


def test_node_missing_from_the_run_fails():
    extraction = supply_drop.read_extraction(INSIDE)
    given, unattributed = supply_drop.attribute(extraction, placed())
    voltages = {"vdd": 1.8, "x1.vdd__a1": 1.799}
    with pytest.raises(SupplyDropError, match="no voltage of node VSS__b1"):
        supply_drop.drops(extraction, given, unattributed, voltages, "x1",
                          ["vdd", "0", "inp", "inn", "outp", "outn", "vcm", "ibias", "cmc", "cmc"])


@pytest.mark.parametrize("first, second, worst", [(1.7985, 1.7990, "VDD__a1"), (1.7990, 1.7985, "VDD__a2")])
def test_worst_terminal_of_a_cell_in_either_order(first, second, worst):
    text = INSIDE.replace("X4 VDD__a1 VDD__a1 VDD__a1 VDD__a1", "X4 VDD__a2 VDD__a2 VDD__a2 VDD__a2")
    text = text.replace("Rw1 VDD__a1 VCM", "Rw9 VDD__a1 VDD__a2 1\nRw1 VDD__a1 VCM")
    extraction = supply_drop.read_extraction(text)
    given, unattributed = supply_drop.attribute(extraction, placed())
    voltages = {"vdd": 1.8, "x1.vdd__a1": first, "x1.vdd__a2": second, "x1.vss__b1": 0.0}
    found = supply_drop.drops(extraction, given, unattributed, voltages, "x1",
                              ["vdd", "0", "inp", "inn", "outp", "outn", "vcm", "ibias", "cmc", "cmc"])
    assert found["left"]["VDD"] == Worst(1_500_000, worst, "X0" if worst == "VDD__a1" else "X4")


@pytest.mark.parametrize("left, right, cell", [(10, 20, "left"), (20, 10, "right")])
def test_dummy_that_fits_two_cells_goes_to_the_nearer_in_either_order(left, right, cell):
    extraction = supply_drop.read_extraction(AMBIGUOUS.format(left=left, right=right))
    given, unattributed = supply_drop.attribute(extraction, placed())
    assert given == {"X0": "left", "X1": "right", "X2": cell}
    assert unattributed == {}


def test_dummy_at_equal_distance_is_unattributed_and_still_counts():
    extraction = supply_drop.read_extraction(AMBIGUOUS.format(left=10, right=10))
    given, unattributed = supply_drop.attribute(extraction, placed())
    assert unattributed == {"X2": {"left", "right"}}
    voltages = {"vdd": 1.8, "x1.vdd__a1": 1.7999, "x1.vdd__c1": 1.7999, "x1.vdd__d1": 1.798}
    found = supply_drop.drops(extraction, given, unattributed, voltages, "x1",
                              ["vdd", "0", "inp", "inn", "outp", "outn", "vcm", "ibias", "cmc", "cmc"])
    assert supply_drop.failures(found) == [
        "left or right: 2.000000 mV drop below the VDD pin at VDD__d1 (device X2), over 1 mV"]
    assert supply_drop.unattributed_lines(unattributed) == ["unattributed: 1 device fits left or right alike: X2"]


def test_device_that_fits_no_cell_is_unattributed():
    text = AMBIGUOUS.format(left=10, right=20).replace("w=3 l=1", "w=4 l=1")
    given, unattributed = supply_drop.attribute(supply_drop.read_extraction(text), placed())
    assert unattributed == {"X2": set()}
    assert supply_drop.unattributed_label(set()) == "unattributed"
    assert supply_drop.unattributed_lines(unattributed) == ["unattributed: 1 device fits no cell of the schematic: X2"]


def test_inner_nets_are_named_as_magic_flattens_them():
    text = """.subckt inner A VSS
XM0 A N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends inner
.subckt outer A VSS
Xstack A VSS inner
.ends outer
.subckt ota VDD VSS OUT
Xbooster_p OUT VSS outer
.ends ota
"""
    found = supply_drop.flatten(supply_drop.read_subcircuits(text))
    assert [(device.cell, device.nets) for device in found] == [
        ("booster_p", ("OUT", "XBOOSTER_P_XSTACK_N", "VSS", "VSS"))]


def test_corner_is_tt_room_at_the_supply_rows_vdd():
    assert supply_drop.corner(ROOT / "signoff" / "ota.limits.toml") == ("tt", 27, 1.8, {"cload": 1e-12})


def test_garbled_rawfile_fails():
    text = "No. Variables: 2\nVariables:\n\t0\tv(vdd)\tvoltage\n\t1\tv(x1.a)\tvoltage\nValues:\n 0\t1.8\n\tnan\n"
    with pytest.raises(SupplyDropError, match="nan"):
        supply_drop.read_raw(text)
    with pytest.raises(SupplyDropError, match="1 values of 2"):
        supply_drop.read_raw(text.replace("\tnan\n", ""))
