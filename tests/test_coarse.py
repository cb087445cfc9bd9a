import subprocess
from pathlib import Path

import pytest

from rombic import coarse as coarse_module
from rombic.coarse import CoarseError, coarse
from rombic.studies import cmfb_study

HEAD = ".subckt ota VDD VSS OUT IN\n"
TAIL = ".ends ota\n"


def netlist(*lines):
    return HEAD + "".join(line + "\n" for line in lines) + TAIL


DEVICE = "X1 OUT IN VSS__label7xt2 VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.5"


def test_supply_pieces_become_the_supply_node_in_devices_resistors_and_capacitors():
    text, counts = coarse(netlist(DEVICE, "Rw1 VSS__label7xt2 VSS__label7xn5 12.5",
                                  "Rw2 VDD__label6xn1 VDD 3.0", "Cw1 OUT__a1 VSS__label7xn5 1e-15",
                                  "Cw2 VDD__label6xn1 IN 2e-15"))
    lines = text.splitlines()
    assert "X1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.5" in lines
    assert "Cw1 OUT__a1 VSS 1e-15" in lines and "Cw2 VDD IN 2e-15" in lines
    assert not any(line.startswith("Rw") for line in lines)
    assert counts == {"resistors": 0, "capacitors": 2, "dropped": 2, "devices": 1}


def test_signal_nets_keep_every_resistor_and_capacitor_as_magic_wrote_them():
    kept = ["Rw3 OUT OUT__a1 782.387", "Rw4 OUT__a1 OUT__a2 3039.21", "Cw3 OUT__a2 IN 9.8e-17"]
    text, counts = coarse(netlist(DEVICE, *kept))
    assert all(line in text.splitlines() for line in kept)
    assert counts["resistors"] == 2 and counts["capacitors"] == 1


def test_a_capacitor_between_two_pieces_of_one_supply_is_dropped_and_one_across_the_supplies_kept():
    text, counts = coarse(netlist(DEVICE, "Cw1 VSS__a VSS__b 1e-15", "Cw2 VSS__a VDD__b 2e-15",
                                  "Cw3 OUT IN 1e-16"))
    assert "Cw2 VSS VDD 2e-15" in text.splitlines() and "Cw1" not in text
    assert counts["dropped"] == 1 and counts["capacitors"] == 2


def test_a_net_whose_name_only_starts_like_a_supply_is_not_shorted():
    text, _ = coarse(netlist(DEVICE, "Rw1 VSSA VSSA__a 5.0", "Cw1 VSSA__a OUT 1e-15"))
    assert "Rw1 VSSA VSSA__a 5.0" in text.splitlines()


@pytest.mark.parametrize("bad, message", [
    ("+ w=1", "continued line"),
    ("Rw1 OUT OUT__a", "two nodes and a value"),
    ("Cw1 OUT OUT__a 1e-15 extra", "two nodes and a value"),
    ("M1 OUT IN VSS VSS nfet", "kind 'M'"),
])
def test_a_line_that_is_not_read_fails(bad, message):
    with pytest.raises(CoarseError, match=message):
        coarse(netlist(DEVICE, "Cw0 OUT IN 1e-15", bad))


def test_a_netlist_without_its_ends_fails():
    with pytest.raises(CoarseError, match="no .ends"):
        coarse(HEAD + DEVICE + "\nCw0 OUT IN 1e-15\n")


@pytest.mark.parametrize("lines", [[DEVICE], ["Cw0 OUT IN 1e-15"], []])
def test_a_netlist_without_a_device_or_a_capacitor_fails(lines):
    with pytest.raises(CoarseError, match="not an extraction"):
        coarse(netlist(*lines))


# the coarser netlist's fidelity: sign-off simulates it, so its nominal offset must be Magic's

def test_offsets_within_the_limit_agree_in_both_orders():
    assert coarse_module.offsets_agree(-0.05, 0.05)
    assert coarse_module.offsets_agree(0.05, -0.05)
    assert coarse_module.offsets_agree(1.0, 1.0 + coarse_module.OFFSET_AGREEMENT_MV)


@pytest.mark.parametrize("full, coarser", [(0.0, 0.1001), (0.1001, 0.0), (-0.6525, -0.0428)])
def test_offsets_just_past_the_limit_or_far_apart_disagree(full, coarser):
    assert not coarse_module.offsets_agree(full, coarser)


@pytest.mark.parametrize("value", [float("nan"), None, "0.1"])
def test_an_offset_that_is_not_a_number_fails(value):
    with pytest.raises(coarse_module.CoarseError):
        coarse_module.offsets_agree(value, 0.0)


def nominal_offset(netlist, out):
    """The offset bench's nominal point at tt_room on an extracted netlist, through signoff sim."""
    if not Path(netlist).is_file():
        pytest.fail(f"{netlist} is not built; run make extract before the tests")
    command = ["signoff", "sim", "signoff/ota.toml", "offset", "--corner", "tt_room", "--samples", "0",
               "-D", f"coarse={netlist}", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode not in (0, 1):
        pytest.fail(f"{' '.join(command)} exited {result.returncode}: {result.stderr[-400:]}")
    runs = cmfb_study.figures(out, "offset", ["vos_mv"])
    assert list(runs) == ["tt_room"], f"expected the tt_room run alone, found {sorted(runs)}"
    return runs["tt_room"]["vos_mv"]


def test_the_coarser_netlist_gives_magics_nominal_offset(tmp_path):
    full = nominal_offset(coarse_module.IN, tmp_path / "full")
    coarser = nominal_offset(coarse_module.OUT, tmp_path / "coarse")
    print(f"nominal offset at tt_room: {full:.4f} mV on Magic's netlist, {coarser:.4f} mV on the coarser one")
    assert coarse_module.offsets_agree(full, coarser), f"{full:.4f} mV on Magic's netlist, {coarser:.4f} mV on the coarser"
