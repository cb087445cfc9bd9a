import pytest

from rombic.blocks import ota as block
from tests.cases.benches import (BROKEN, OTA_FIGURES, STANDIN, broken_ota, deck_rule_breaks, deck_text, printed,
                                 printed_names, run_ota, single_values, surviving, write_cell)
from tests.cases.slew import (FEEDBACK, SAMPLING, gain_for_edge, hand_slope_vus, operating_point_deck,
                              output_capacitance, slew_ota, tail_fingers)

FIGURES = OTA_FIGURES["slew"]


def slew_figures(folder, netlists, cload=1e-12):
    return single_values(run_ota(deck_text("slew"), folder, "slew bench", netlists, cload=cload), FIGURES)


def surviving_figures(folder, netlists):
    return surviving(deck_text("slew"), folder, netlists, FIGURES, "slew bench")


# deck rules

def test_deck_prints_each_figure_once_and_takes_its_parameters():
    text = deck_text("slew")
    assert deck_rule_breaks(text) == []
    for figure in FIGURES:
        assert printed_names(text).count(figure) == 1, figure


def test_deck_window_stays_under_100_ns():
    # the bench runs on the R-C netlist at every corner, where a transient takes about four times longer
    windows = [line.split() for line in deck_text("slew").splitlines() if line.strip().startswith("tran ")]
    assert len(windows) == 1
    stop = windows[0][2].lower()
    assert stop.endswith("n") and float(stop[:-1]) < 100


# arithmetic against hand values

@pytest.mark.parametrize("rise, fall", [(90e-6, 60e-6), (60e-6, 90e-6)])
def test_slopes_against_the_clamped_currents(tmp_path, rise, fall):
    # Each output takes the clamp current into 1.5 pF of load, 0.2 pF of its own and 0.5 pF in series
    # with 0.6 pF, about 1.97 pF. A 1.5 pF load catches a deck that ignores {cload}, and the two
    # orders catch a swapped edge or a lesser picked from one side only.
    cload = 1.5e-12
    netlists = [write_cell(tmp_path, slew_ota(rise=rise, fall=fall))]
    figures = slew_figures(tmp_path, netlists, cload=cload)

    rising = hand_slope_vus(rise, cload)
    falling = hand_slope_vus(fall, cload)
    assert figures["slew_rise_vus"] == pytest.approx(rising, rel=0.01)
    assert figures["slew_fall_vus"] == pytest.approx(falling, rel=0.01)
    assert figures["slew_vus"] == pytest.approx(min(rising, falling), rel=0.01)


@pytest.mark.parametrize("fraction, expected", [(0.81, True), (0.79, False)])
def test_edge_settling_short_of_80_percent_gives_no_figure(tmp_path, fraction, expected):
    # a low DC gain leaves each settled edge at fraction of the nominal 1 V
    netlists = [write_cell(tmp_path, slew_ota(gain=gain_for_edge(fraction)))]
    assert ("slew_vus" in surviving_figures(tmp_path, netlists)) is expected


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_too_slow_for_its_window_gives_no_figure(tmp_path, edge):
    # At about 27 V/us an edge passes 80 % some 32 ns after its step, later than the 30 ns (rise) or
    # 25 ns (fall) that it has. A slow fall still finishes the half step, so its rising edge measures
    # and the failed fall alone must void the run. A slow rise leaves both edges short, because the
    # fall starts where the rise stopped.
    netlists = [write_cell(tmp_path, slew_ota(**{edge: 20e-6}))]
    assert surviving_figures(tmp_path, netlists) == {}


# runs that must not give figures

@pytest.mark.parametrize("broken", BROKEN)
def test_bench_on_a_broken_ota_gives_no_figure(tmp_path, broken):
    assert surviving_figures(tmp_path, [broken_ota(tmp_path, broken)]) == {}


# product netlist against I_tail / C_L

def test_tail_fingers_need_a_tail():
    with pytest.raises(ValueError):
        tail_fingers(STANDIN.read_text())
    with pytest.raises(ValueError):
        operating_point_deck([])


def test_product_slew_against_tail_current_over_load(tmp_path, capsys):
    # With the pair fully switched each output takes I_tail / 2, so the differential slope is I_tail / C_L.
    # The 20 to 80 % figure reads lower, because near 80 % the input difference is under 0.1 V and the
    # pair is no longer fully switched.
    netlist = block.netlist()
    ota = write_cell(tmp_path, netlist)
    figures = slew_figures(tmp_path / "slew", [ota])
    log = run_ota(operating_point_deck(tail_fingers(netlist)), tmp_path / "op", "slew operating point", [ota])
    own = {name: numbers[0] for name, numbers in printed(log, ["tail_ua", "cout_ff", "cin_ff"]).items()}
    assert sorted(own) == ["cin_ff", "cout_ff", "tail_ua"]

    load = output_capacitance(1e-12, own["cout_ff"] * 1e-15, own["cin_ff"] * 1e-15)
    hand = own["tail_ua"] * 1e-6 / load / 1e6
    with capsys.disabled():
        print(f"\nproduct ota, tt, 27 C, 1.62 V: I_tail {own['tail_ua']:.2f} uA, output node {own['cout_ff']:.1f} fF,"
              f" input {own['cin_ff']:.1f} fF, C_L {load * 1e12:.4f} pF (Cs {SAMPLING * 1e12} pF, Cf {FEEDBACK * 1e12} pF)")
        print(f"  I_tail / C_L {hand:.2f} V/us   bench: rise {figures['slew_rise_vus']:.2f}"
              f"  fall {figures['slew_fall_vus']:.2f}  slew_vus {figures['slew_vus']:.2f} V/us"
              f"   ratio {figures['slew_vus'] / hand:.3f}")

    for name in FIGURES:
        assert figures[name] == pytest.approx(hand, rel=0.2), name
