import re

import pytest

from rombic.blocks import ota as block
from tests.cases.benches import (BROKEN, OTA_FIGURES, broken_ota, deck_rule_breaks, deck_text, printed_names, run_ota,
                                 single_values, surviving, write_cell)
from tests.cases.swing import (SWING, closed_form_edge, coarse_windows, fine_edge, hand_cm, hand_edge, open_loop_deck,
                               read_points, swing_ota, with_floor)

FIGURES = OTA_FIGURES["swing"]


def swing_figures(folder, netlists, floor_db=54):
    log = run_ota(with_floor(deck_text("swing"), floor_db), folder, "swing bench", netlists)
    return single_values(log, FIGURES)


def surviving_figures(folder, netlists, text=None):
    text = with_floor(deck_text("swing"), 54) if text is None else text
    return surviving(text, folder, netlists, FIGURES, "swing bench")


def hand_figures(folder, floor_db=54, **changes):
    folder.mkdir(parents=True, exist_ok=True)
    return swing_figures(folder, [write_cell(folder, swing_ota(**changes))], floor_db)


def check_common_mode(figures, **changes):
    # read at the ends of the span centred on zero, not at the edges themselves
    half_span = figures["range_vpp"] / 2
    assert figures["cm_low_edge_v"] == pytest.approx(hand_cm(-half_span, **changes), abs=0.5e-3)
    assert figures["cm_high_edge_v"] == pytest.approx(hand_cm(half_span, **changes), abs=0.5e-3)


# deck rules

def test_deck_prints_each_figure_once_and_takes_its_parameters():
    text = deck_text("swing")
    assert deck_rule_breaks(text, ("vdd", "cload", "gain_floor_db")) == []
    for figure in FIGURES:
        assert printed_names(text).count(figure) == 1, figure


# edges against the hand transfer

def test_symmetric_edges_against_the_hand_transfer(tmp_path):
    # A = 1000 and Vk = 0.55 V put the 54 dB edge at vod = 0.5487 V. The bench's 50 mV secant at mean
    # output m reads A / (1 + (m^2 + h^2 / 3) / Vk^2) for half step h, 0.2 mV inside the tangent.
    figures = hand_figures(tmp_path)
    edge = closed_form_edge(SWING["knee_high"])
    assert edge == pytest.approx(hand_edge(+1), abs=1e-6)

    assert figures["range_vpp"] == pytest.approx(2 * edge, abs=2e-3)
    assert abs(figures["range_vpp"] / (2 * edge) - 1) < 0.01
    assert figures["low_edge_v"] == pytest.approx(-edge, abs=1e-3)
    assert figures["high_edge_v"] == pytest.approx(edge, abs=1e-3)
    check_common_mode(figures)
    assert figures["cm_low_edge_v"] == pytest.approx(hand_cm(-edge), abs=1e-3)
    assert figures["cm_high_edge_v"] == pytest.approx(hand_cm(edge), abs=1e-3)


@pytest.mark.parametrize("knee_low, knee_high", [(0.4, 0.7), (0.7, 0.4)])
def test_unequal_edges_take_the_nearer_one(tmp_path, knee_low, knee_high):
    figures = hand_figures(tmp_path, knee_low=knee_low, knee_high=knee_high)
    low, high = -closed_form_edge(knee_low), closed_form_edge(knee_high)

    assert figures["low_edge_v"] == pytest.approx(low, abs=1e-3)
    assert figures["high_edge_v"] == pytest.approx(high, abs=1e-3)
    assert figures["range_vpp"] == pytest.approx(2 * min(-low, high), abs=2e-3)
    assert figures["range_vpp"] == pytest.approx(2 * min(-figures["low_edge_v"], figures["high_edge_v"]), abs=1e-5)
    check_common_mode(figures)


@pytest.mark.parametrize("offset", [-10e-3, 10e-3])
def test_input_offset_leaves_the_edges(tmp_path, offset):
    figures = hand_figures(tmp_path, offset=offset)
    edge = closed_form_edge(SWING["knee_high"])
    assert figures["low_edge_v"] == pytest.approx(-edge, abs=1e-3)
    assert figures["high_edge_v"] == pytest.approx(edge, abs=1e-3)
    check_common_mode(figures)


@pytest.mark.parametrize("side", [-1, +1])
def test_edge_is_the_first_fall_out_from_the_centre(tmp_path, side):
    # The dip at 0.25 V takes the gain under the floor between 0.20 and 0.30 V of output, and it comes
    # back above until its real fall at 0.55 V. A walk in from the ends of the sweep would read 1.1 V.
    changes = {"dip": 0.002, "dip_at": side * 0.25}
    figures = hand_figures(tmp_path, **changes)
    inner = hand_edge(side, **changes)
    other = hand_edge(-side, **changes)
    assert 0.19 < abs(inner) < 0.21
    assert abs(other) == pytest.approx(closed_form_edge(SWING["knee_high"]), abs=1e-6)

    near, far = ("high_edge_v", "low_edge_v") if side > 0 else ("low_edge_v", "high_edge_v")
    assert figures[near] == pytest.approx(inner, abs=5e-3)
    assert figures[far] == pytest.approx(other, abs=1e-3)
    assert figures["range_vpp"] == pytest.approx(2 * abs(inner), abs=10e-3)
    check_common_mode(figures, **changes)


def test_floor_either_side_of_54_db_moves_the_range(tmp_path):
    # 0.2 dB of floor moves the hand range by 25 mV
    lower = hand_figures(tmp_path / "lower", floor_db=53.9)
    upper = hand_figures(tmp_path / "upper", floor_db=54.1)
    hand_lower = 2 * closed_form_edge(SWING["knee_high"], floor_db=53.9)
    hand_upper = 2 * closed_form_edge(SWING["knee_high"], floor_db=54.1)

    assert lower["range_vpp"] == pytest.approx(hand_lower, abs=2e-3)
    assert upper["range_vpp"] == pytest.approx(hand_upper, abs=2e-3)
    assert lower["range_vpp"] > upper["range_vpp"]
    assert lower["range_vpp"] - upper["range_vpp"] == pytest.approx(hand_lower - hand_upper, abs=1e-3)


def test_centre_just_over_the_floor_gives_a_short_range(tmp_path):
    # 54.2 dB at the centre falls to 54 dB at vod = 0.084 V. Linear interpolation in dB near the top of
    # the curve reads each edge about 3 mV short.
    gain = 10 ** (54.2 / 20)
    figures = hand_figures(tmp_path, gain=gain)
    assert figures["range_vpp"] == pytest.approx(2 * closed_form_edge(SWING["knee_high"], gain=gain), abs=8e-3)
    check_common_mode(figures, gain=gain)


def test_centre_under_the_floor_gives_zero_range(tmp_path):
    gain = 10 ** (53.8 / 20)
    figures = hand_figures(tmp_path, gain=gain)
    assert figures["range_vpp"] == 0
    assert figures["cm_low_edge_v"] == pytest.approx(hand_cm(0), abs=0.5e-3)
    assert figures["cm_high_edge_v"] == pytest.approx(hand_cm(0), abs=0.5e-3)


# runs that must not give figures

@pytest.mark.parametrize("knee_low, knee_high", [(5.0, 5.0), (0.55, 5.0), (5.0, 0.55)])
def test_gain_over_the_floor_to_the_end_of_the_sweep_gives_no_figure(tmp_path, knee_low, knee_high):
    # with a 5 V knee the gain is still 945 (59.5 dB) at 1.2 V of output
    assert (hand_edge(-1, knee_low=knee_low) is None) == (knee_low == 5.0)
    assert (hand_edge(+1, knee_high=knee_high) is None) == (knee_high == 5.0)
    netlists = [write_cell(tmp_path, swing_ota(knee_low=knee_low, knee_high=knee_high))]
    assert surviving_figures(tmp_path, netlists) == {}


@pytest.mark.parametrize("broken", BROKEN)
def test_bench_on_a_broken_ota_gives_no_figure(tmp_path, broken):
    assert surviving_figures(tmp_path, [broken_ota(tmp_path, broken)]) == {}


def test_bench_without_a_floor_gives_no_figure(tmp_path):
    netlists = [write_cell(tmp_path, swing_ota())]
    assert surviving_figures(tmp_path, netlists, text=deck_text("swing")) == {}


# swing bench against an open-loop run

@pytest.fixture(scope="module")
def product(tmp_path_factory):
    path = tmp_path_factory.mktemp("product") / "ota.spice"
    path.write_text(block.netlist())
    return path


def open_loop_edges(folder, ota, floor_db=54):
    """Low and high edge of the open-loop transfer: a 20 uV pass over +-0.6 mV of vid finds the first step
    under the floor on each side, then a 2 uV pass over the two coarse steps around it reads the crossing."""
    run_ota(open_loop_deck((-0.6e-3, 0.0), (0.0, 0.6e-3), 20e-6), folder / "coarse", "swing open loop, coarse", [ota])
    coarse = read_points(folder / "coarse" / "run" / "low.txt", folder / "coarse" / "run" / "high.txt")
    low, high = coarse_windows(coarse, floor_db)

    run_ota(open_loop_deck(low, high, 2e-6), folder / "fine", "swing open loop, fine", [ota])
    return (fine_edge(read_points(folder / "fine" / "run" / "low.txt"), floor_db, -1),
            fine_edge(read_points(folder / "fine" / "run" / "high.txt"), floor_db, +1))


def test_range_matches_the_open_loop_transfer(tmp_path, capsys, product):
    # the schematic's first line names its candidate and CMFB sensor
    design = re.match(r"\* ota: .*?, (\w+) candidate, (\w+) CMFB sensor", product.read_text())
    assert design, "the netlist does not name its candidate and sensor"

    bench = swing_figures(tmp_path / "bench", [product])
    low, high = open_loop_edges(tmp_path / "open", product)
    open_loop = {"range_vpp": 2 * max(min(high, -low), 0.0), "low_edge_v": low, "high_edge_v": high}

    with capsys.disabled():
        print(f"\nota.spice ({design.group(1)} candidate, {design.group(2)} sensor), tt, 27 C, 1.62 V, floor 54 dB")
        for name in open_loop:
            print(f"  {name:12} swing bench {bench[name]:9.4f}   open loop {open_loop[name]:9.4f}"
                  f"   difference {bench[name] - open_loop[name]:+8.4f}")

    for name in open_loop:
        assert bench[name] == pytest.approx(open_loop[name], abs=20e-3), name
