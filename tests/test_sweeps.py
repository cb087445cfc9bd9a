import numpy as np
import pytest
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from rombic.sizing import sweeps
from rombic.sizing.sweeps import Corner, Flavour, SweepError

SHORT_NFET = Flavour("nfet_01v8", 1, (1.0,))


def test_corners_are_the_fifteen_of_the_specification():
    found = sweeps.corners()
    assert len(found) == 15
    assert {corner.process for corner in found} == {"tt", "ss", "ff", "sf", "fs"}
    assert {corner.temp for corner in found} == {-40.0, 27.0, 85.0}
    assert Corner("fs_cold", "fs", -40.0) in found


def test_missing_specification_fails(tmp_path):
    with pytest.raises(SweepError, match="cannot read the corners"):
        sweeps.corners(tmp_path / "nokit.toml")


def test_garbled_specification_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(SweepError, match="cannot read the corners"):
        sweeps.corners(garbled)


def test_specification_without_corners_fails(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(SweepError, match="lists no corners"):
        sweeps.corners(empty)


def test_deck_takes_the_corner_and_places_every_device():
    text = sweeps.deck(Corner("ss_cold", "ss", -40.0), tuple(sweeps.FLAVOURS.values()))
    assert "combined/sky130.lib.spice ss\n" in text
    assert "\n.temp -40.0\n" in text
    assert "\n.dc VD 0.0 1.8 0.05 VG 0.0 1.8 0.025\n" in text
    devices = [line for line in text.splitlines() if line.startswith("x")]
    assert len(devices) == sum(len(flavour.lengths) for flavour in sweeps.FLAVOURS.values()) * len(sweeps.VSB)

    # PMOS hang below their grounded source, on the mirrored gate, drain and body
    assert all(" dp gp 0 bp" in line for line in devices if "pfet" in line)
    assert all(" d g 0 bn" in line for line in devices if "nfet" in line)
    assert "VBP4 bp4 0 0.8" in text and "VBN4 bn4 0 -0.8" in text


def test_every_run_keeps_to_one_thread(tmp_path, monkeypatch):
    monkeypatch.setattr(NGspiceSimulator, "run", classmethod(lambda cls, *args, **kwargs: 1))
    with pytest.raises(SweepError):
        sweeps.simulate("* empty\n.end\n", tmp_path)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(NGspiceSimulator, "spice_exe", [str(tmp_path / "nokit-ngspice")])
    with pytest.raises(SweepError, match="ngspice is not on PATH"):
        sweeps.simulate("* empty\n.end\n", tmp_path / "run")


def test_deck_error_fails(tmp_path):
    deck = sweeps.deck(Corner("tt_room", "tt", 27.0), (SHORT_NFET,)).replace(
        "sky130_fd_pr__nfet_01v8 w=", "sky130_fd_pr__nokit_fet w=", 1)
    with pytest.raises(SweepError, match="ngspice failed"):
        sweeps.simulate(deck, tmp_path)


# raw files

def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "sweep.raw"
    raw.write_bytes(b"Title: garbled\nNo. Variables: x\n\x00\x01\x02")
    with pytest.raises(SweepError, match="cannot read|has no vector"):
        sweeps.read_raw(raw, (SHORT_NFET,))


def test_truncated_raw_file_fails(tt_room_lut, tmp_path):
    whole = (tt_room_lut / "run" / "tt_room" / "sweep.raw").read_bytes()
    raw = tmp_path / "sweep.raw"
    raw.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(SweepError):
        sweeps.read_raw(raw, tuple(sweeps.FLAVOURS.values()))


def test_raw_file_read_against_an_unswept_length_fails(tt_room_lut):
    unswept = Flavour("nfet_01v8", 1, (1.0, 1.1))
    with pytest.raises(SweepError, match="has no vector"):
        sweeps.read_raw(tt_room_lut / "run" / "tt_room" / "sweep.raw", (unswept,))


def test_raw_file_of_another_sweep_order_fails(tmp_path):
    deck = sweeps.deck(Corner("tt_room", "tt", 27.0), (SHORT_NFET,))
    swapped = deck.replace(".dc VD 0.0 1.8 0.05 VG 0.0 1.8 0.025", ".dc VG 0.0 1.8 0.05 VD 0.0 1.8 0.025")
    raw = sweeps.simulate(swapped, tmp_path)
    with pytest.raises(SweepError, match="does not follow the VGS and VDS grid"):
        sweeps.read_raw(raw, (SHORT_NFET,))


def test_raw_file_is_read_back_per_um(tt_room_lut):
    tables = sweeps.read_raw(tt_room_lut / "run" / "tt_room" / "sweep.raw", (SHORT_NFET,))
    with np.load(sweeps.table_path(tt_room_lut, "nfet_01v8", "tt_room")) as stored:
        length_index = list(stored["lengths"]).index(1.0)
        assert np.allclose(tables["nfet_01v8"]["gm"][0], stored["gm"][length_index], rtol=1e-6)


def test_device_that_does_not_conduct_fails():
    shape = (1, len(sweeps.VSB), len(sweeps.VGS), len(sweeps.VDS))
    table = {quantity: np.ones(shape) for quantity in sweeps.QUANTITIES}
    table["id"][0, 2, -1, -1] = -1e-6
    with pytest.raises(SweepError, match="id is not positive"):
        sweeps._check_polarity(table, SHORT_NFET, "case.raw")
