import math
import subprocess
from pathlib import Path

import pytest

from rombic.blocks import ota as block
from rombic.studies import cmfb_study
from tests.cases.benches import (BROKEN, OTA_FIGURES, broken_ota, deck_rule_breaks, deck_text, printed_names,
                                 run_ota, single_values, surviving, write_cell)
from tests.cases.ota import hand_ota

ROOT = Path(__file__).resolve().parents[1]
SECOND = "tests/cases/offset_second.toml"
FIGURES = OTA_FIGURES["offset"]

# Sample 1 of seed 15 at tt_room has an offset of about +0.014 mV, which leaves the open-loop output
# difference near -60 mV, where the OTA is still linear, so that difference over the ac bench's gain reads
# the offset a second way. signoff sim runs two samples at least; the second is past the linear range. Both
# samples of seed 50, an earlier choice, held an ngspice error from source stepping, which voids a run.
SEED = 15
SAMPLES = 2
SAMPLE = f"tt_room_sample_{SEED * 10000 + 1}"
LINEAR_MV = 300.0


def with_offset(offset):
    """The hand OTA with offset V at its differential input; INP must sit offset over INN for zero output."""
    text = hand_ota()
    planted = text.replace("EDIFF diff VSS INP INN 1", f"BDIFF diff VSS V = V(INP) - V(INN) - {offset!r}")
    assert planted != text
    return planted


def offset_of(folder, ota_text):
    log = run_ota(deck_text("offset"), folder, "offset bench", [write_cell(folder, ota_text)])
    return single_values(log, FIGURES)["vos_mv"]


def test_deck_prints_its_figure_once_and_takes_its_parameters():
    text = deck_text("offset")
    assert deck_rule_breaks(text) == []
    assert printed_names(text).count("vos_mv") == 1


@pytest.mark.parametrize("offset_mv", [1.5, -1.5, 0.0])
def test_planted_offset_is_read_back_with_its_sign(tmp_path, offset_mv):
    # the hand OTA's gain of 1000 and the servo's 1000 leave a millionth of the offset on the output
    assert offset_of(tmp_path, with_offset(offset_mv / 1000)) == pytest.approx(offset_mv, abs=1e-3)


@pytest.mark.parametrize("broken", BROKEN)
def test_bench_on_a_broken_ota_gives_no_figure(tmp_path, broken):
    assert surviving(deck_text("offset"), tmp_path, [broken_ota(tmp_path, broken)], FIGURES, "offset bench") == {}


def sample_figures(out, bench, name):
    """{sample folder: value} of one figure over the mismatch samples of a bench."""
    found = {folder: values[name] for folder, values in cmfb_study.figures(out, bench, [name], samples=True).items()}
    assert len(found) == SAMPLES, f"{bench}: {sorted(found)}"
    return found


def test_offset_agrees_with_the_open_loop_output_over_the_gain(tmp_path):
    # the offset bench servoes the output difference to zero; the second reading leaves both inputs at VCMI
    # and divides the open-loop output difference by the same sample's loop gain at 10 Hz
    out = tmp_path / "sim"
    netlist = tmp_path / "ota.spice"
    netlist.write_text(block.netlist())
    command = ["signoff", "sim", SECOND, "offset", "ac", "open_loop", "--schematic", "-D", f"netlist={netlist}",
               "--corner", "tt_room", "--samples", str(SAMPLES), "--seed", str(SEED), "-j", "2", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode in (0, 1), result.stdout + result.stderr

    offsets = sample_figures(out, "offset", "vos_mv")
    gains = sample_figures(out, "ac", "dc_gain_db")
    outputs = sample_figures(out, "open_loop", "vod_mv")
    assert sorted(offsets) == sorted(gains) == sorted(outputs)
    vos_mv, vod_mv, gain_db = offsets[SAMPLE], outputs[SAMPLE], gains[SAMPLE]
    assert abs(vod_mv) < LINEAR_MV, f"{SAMPLE}: {vod_mv} mV open loop is past the linear range; pick another sample"
    second = -vod_mv / 10 ** (gain_db / 20)
    print(f"{SAMPLE}: offset bench {vos_mv:.5f} mV, open loop {vod_mv:.2f} mV over {gain_db:.2f} dB gives "
          f"{second:.5f} mV")
    assert second == pytest.approx(vos_mv, rel=0.1)
