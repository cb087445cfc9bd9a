import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from rombic.blocks import ota as block
from tests.cases.benches import (BROKEN, OTA_FIGURES, STANDIN, broken_ota, deck_rule_breaks, deck_text, printed_names,
                                 run_ota, single_values, surviving, write_cell)
from tests.cases.ota import HAND, HAND_KSAT, common_mode_loop, crossing, differential_loop, hand_ota

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = {bench: OTA_FIGURES[bench] for bench in ("ac", "supply", "cmfb")}


def surviving_figures(bench, folder, netlists):
    return surviving(deck_text(bench), folder, netlists, FIGURES[bench], f"{bench} bench")


def single_figures(log, bench):
    return single_values(log, FIGURES[bench])


# deck rules

@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_deck_prints_each_figure_once_and_takes_its_parameters(bench):
    text = deck_text(bench)
    assert deck_rule_breaks(text) == []
    for figure in FIGURES[bench]:
        assert printed_names(text).count(figure) == 1, figure


# arithmetic against hand values

def test_ac_against_the_hand_loop(tmp_path):
    # Each output sees rout, the opposite input's rin through the shift, and
    # cout + cin + cload = 2.5 pF, so T(0) = gm (rout || rin) = 1000 (60 dB), with
    # gm / (2 pi 2.5 pF) = 63.7 MHz pulled down by the 100 MHz pole. The probe alone
    # (Tv without Ti) would miss rin and read 66 dB, and cload is 1.5 pF here so a
    # deck that ignores {cload} reads the wrong crossing.
    cload = 1.5e-12
    netlists = [write_cell(tmp_path, hand_ota())]
    figures = single_figures(run_ota(deck_text("ac"), tmp_path, "ac bench on the hand OTA", netlists, cload=cload), "ac")

    loop = lambda frequency: differential_loop(frequency, HAND, cload)
    ugf_mhz, phase_margin_deg = crossing(loop)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(abs(loop(10))), abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(ugf_mhz, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(phase_margin_deg, abs=0.5)


def test_cmfb_against_the_hand_loop(tmp_path):
    # acm = 10, halved by the rcm divider at CMX, times gcm (rout || rin) = 20 gives
    # 40 dB, with one pole on the outputs and one (20 MHz) at CMX.
    cload = 1.5e-12
    netlists = [write_cell(tmp_path, hand_ota())]
    figures = single_figures(run_ota(deck_text("cmfb"), tmp_path, "cmfb bench on the hand OTA", netlists, cload=cload),
                         "cmfb")

    ugf_mhz, phase_margin_deg = crossing(lambda frequency: common_mode_loop(frequency, HAND, cload))
    assert figures["cm_ugf_mhz"] == pytest.approx(ugf_mhz, rel=0.01)
    assert figures["cm_phase_margin_deg"] == pytest.approx(phase_margin_deg, abs=0.5)


def edge_loop_db(saturated, vod):
    """The hand OTA's common-mode loop gain at DC with the differential output at vod.

    The loop moves the common mode by e = -gcm R acm s(e) / 2, where s is the sensor's output and R is rout
    in parallel with rin, and its gain there is gcm R acm ds/de / 2.
    """
    p = HAND
    resistance = 1 / (1 / p["rout"] + 1 / p["rin"])
    scale = p["gcm"] * resistance * p["acm"] / 2

    def term(deviation, saturates):
        if saturates and deviation > 0:
            return math.tanh(HAND_KSAT * deviation) / HAND_KSAT, 1 / math.cosh(HAND_KSAT * deviation) ** 2
        return deviation, 1.0

    def sensed(error):
        (high, high_slope), (low, low_slope) = term(error + vod / 2, "OUTP" in saturated), \
            term(error - vod / 2, "OUTN" in saturated)
        return (high + low) / 2, (high_slope + low_slope) / 2

    error = brentq(lambda e: e + scale * sensed(e)[0], -0.5, 0.5)
    return 20 * math.log10(scale * sensed(error)[1])


@pytest.mark.parametrize("saturated", ["", "OUTP", "OUTN"])
def test_cmfb_loop_gain_at_the_edges_against_the_hand_loop(tmp_path, saturated):
    # A sensor term that saturates above VCM, as a sense pair does, lowers the loop gain only at the edge
    # where its output is high: OUTP at the high edge, OUTN at the low one. The differential loop leaves
    # vod at 0.9995 of the 0.5 V that the shifts ask for.
    netlists = [write_cell(tmp_path, hand_ota(saturate=saturated))]
    figures = single_figures(run_ota(deck_text("cmfb"), tmp_path, "cmfb bench on the hand OTA", netlists), "cmfb")
    vod = 0.5 * (HAND["gm"] + 1 / HAND["rin"]) / (HAND["gm"] + 1 / HAND["rout"] + 1 / HAND["rin"])

    assert figures["cm_dc_gain_db"] == pytest.approx(edge_loop_db(saturated, 0.0), abs=0.05)
    assert figures["cm_gain_high_edge_db"] == pytest.approx(edge_loop_db(saturated, vod), abs=0.05)
    assert figures["cm_gain_low_edge_db"] == pytest.approx(edge_loop_db(saturated, -vod), abs=0.05)
    if saturated:
        assert abs(figures["cm_gain_high_edge_db"] - figures["cm_gain_low_edge_db"]) > 3


def test_supply_against_the_resistor_current(tmp_path):
    # 1.8 V across 18 kOhm is 100 uA, and the 10 uA reference comes from the same supply
    netlists = [write_cell(tmp_path, hand_ota())]
    figures = single_figures(run_ota(deck_text("supply"), tmp_path, "supply bench on the hand OTA", netlists, vdd=1.8),
                         "supply")
    assert figures["current_ua"] == pytest.approx(1.8 / HAND["rsupply"] * 1e6 + 10, rel=1e-6)


# ac bench against an open-loop run

@pytest.fixture(scope="module")
def product(tmp_path_factory):
    path = tmp_path_factory.mktemp("product") / "ota.spice"
    path.write_text(block.netlist())
    return path


@pytest.mark.parametrize("name", ["standin", "product"])
def test_ac_matches_the_open_loop_gain(tmp_path, capsys, request, name):
    ota = STANDIN if name == "standin" else request.getfixturevalue("product")
    loop = single_figures(run_ota(deck_text("ac"), tmp_path / "loop", "ac bench", [ota]), "ac")
    open_loop_text = (CASES / "ota_open_loop.sp").read_text()
    open_loop = single_figures(run_ota(open_loop_text, tmp_path / "open", "open-loop gain", [ota]), "ac")

    with capsys.disabled():
        print(f"\n{Path(ota).name}, tt, 27 C, 1.62 V")
        for name in FIGURES["ac"]:
            print(f"  {name:18} ac bench {loop[name]:9.3f}   open loop {open_loop[name]:9.3f}"
                  f"   difference {loop[name] - open_loop[name]:+8.3f}")

    assert loop["dc_gain_db"] == pytest.approx(open_loop["dc_gain_db"], abs=1)
    assert loop["ugf_mhz"] == pytest.approx(open_loop["ugf_mhz"], rel=0.1)
    assert loop["phase_margin_deg"] == pytest.approx(open_loop["phase_margin_deg"], abs=3)


# runs that must not give figures

@pytest.mark.parametrize("bench", sorted(FIGURES))
@pytest.mark.parametrize("broken", BROKEN)
def test_bench_on_a_broken_ota_gives_no_figure(tmp_path, bench, broken):
    assert surviving_figures(bench, tmp_path, [broken_ota(tmp_path, broken)]) == {}


@pytest.mark.parametrize("bench, changes, figure", [
    ("ac", {"gm": 0.1e-6}, "ugf_mhz"),
    ("cmfb", {"acm": 0.01}, "cm_ugf_mhz"),
])
def test_loop_below_unity_gives_no_crossing(tmp_path, bench, changes, figure):
    netlists = [write_cell(tmp_path, hand_ota(**changes))]
    assert figure not in surviving_figures(bench, tmp_path, netlists)
