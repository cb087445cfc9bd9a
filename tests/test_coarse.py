import pytest

from rombic.coarse import CoarseError, coarse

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
