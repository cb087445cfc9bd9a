import math

import pytest

from rombic import ngspice
from rombic.blocks import ota as block
from tests.cases.benches import BROKEN, broken_ota, deck_rule_breaks, deck_text, printed_names, run_ota, write_cell
from tests.cases.noise import (SummaryError, contributions, hand_estimate, noisy_ota, operating_point,
                               resistor_noise_nv, summary_deck)

FIGURE = "vn_1mhz_nv"

# finding 10 of the design review, at 85 C
REVIEW_NV = 20.0
CORNERS = {"tt_room": ("tt", 27), "ss_hot": ("ss", 85)}


def single_figure(log):
    values = ngspice.figures(log, FIGURE)
    assert len(values) == 1, values
    return values[0]


def surviving_figures(folder, netlists):
    """Every value the bench still printed, none when ngspice failed."""
    try:
        log = run_ota(deck_text("noise"), folder, "noise bench", netlists)
        return ngspice.figures(log, FIGURE)
    except ngspice.SimulationError:
        return []


# deck rules

def test_deck_prints_the_figure_once_and_takes_its_parameters():
    text = deck_text("noise")
    assert deck_rule_breaks(text) == []
    assert printed_names(text).count(FIGURE) == 1


# arithmetic against hand values

@pytest.mark.parametrize("rinp, rinn, temp", [
    (10e3, 0, 27),
    (0, 40e3, 27),
    (10e3, 20e3, 85),
])
def test_figure_is_the_input_resistors_noise(tmp_path, rinp, rinn, temp):
    # 12.87, 25.75 and 24.36 nV/rtHz. Reading one output, or half the differential
    # drive, misses at least one case by 2, and the 85 C case needs the run's temperature.
    netlists = [write_cell(tmp_path, noisy_ota(rinp=rinp, rinn=rinn))]
    figure = single_figure(run_ota(deck_text("noise"), tmp_path, "noise bench on the noisy OTA", netlists, temp=temp))
    assert figure == pytest.approx(resistor_noise_nv(rinp + rinn, temp), rel=0.01)


# runs that must not give figures

@pytest.mark.parametrize("broken", BROKEN)
def test_bench_on_a_broken_ota_gives_no_figure(tmp_path, broken):
    assert surviving_figures(tmp_path, [broken_ota(tmp_path, broken)]) == []


# noise summary reader

SUMMARY = {
    "xpair": "onoise.m.x1.xpair.xm1.msky130_fd_pr__nfet_01v8 = 4e-07\n"
             "onoise.m.x1.xpair.xm1.msky130_fd_pr__nfet_01v8.1overf = 3e-07\n",
    "xshare": "onoise.m.x1.xshare.xm1.msky130_fd_pr__pfet_01v8_lvt = 3e-07\n",
}
TOTALS = "inoise_spectrum = 1e-08\nonoise_rservo = 1e-19\nonoise_spectrum = 5e-07\n"


@pytest.mark.parametrize("order", [("xpair", "xshare"), ("xshare", "xpair")])
def test_summary_ranks_the_larger_cell_first_in_either_order(order):
    shares, totals = contributions("".join(SUMMARY[cell] for cell in order) + TOTALS)
    assert list(shares) == ["xpair", "xshare"]
    assert shares["xpair"]["total"] == pytest.approx(0.64)
    assert shares["xpair"]["1overf"] == pytest.approx(0.36)
    assert shares["xshare"]["total"] == pytest.approx(0.36)
    assert totals["inoise_spectrum"] == 1e-08


@pytest.mark.parametrize("log", [TOTALS, SUMMARY["xpair"] + "onoise_spectrum = 5e-07\n", ""])
def test_summary_without_devices_or_totals_fails(log):
    with pytest.raises(SummaryError):
        contributions(log)


# the product OTA against hand estimates

@pytest.fixture(scope="module")
def product(tmp_path_factory):
    path = tmp_path_factory.mktemp("product") / "ota.spice"
    path.write_text(block.netlist())
    return path


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_product_against_the_hand_estimates(tmp_path, capsys, product, corner):
    process, temp = CORNERS[corner]
    figure = single_figure(run_ota(deck_text("noise"), tmp_path / "bench", "noise bench", [product],
                                   corner=process, temp=temp))

    sizing = block.load()
    log = run_ota(summary_deck(deck_text("noise"), sizing), tmp_path / "summary", "noise summary", [product],
                  corner=process, temp=temp)
    shares, totals = contributions(log)
    terms = hand_estimate(sizing, operating_point(log), temp)
    hand_nv = math.sqrt(sum(flicker + thermal for flicker, thermal in terms.values()))

    with capsys.disabled():
        print(f"\nnoise at 1 MHz, {corner}: bench {figure:.2f} nV/rtHz, hand estimate {hand_nv:.2f}, "
              f"design review {REVIEW_NV:.0f} (85 C)")
        print("  contributors (share of the output noise power: total, flicker, channel thermal)")
        for cell, parts in shares.items():
            if parts["total"] >= 0.01:
                print(f"    {cell:20} {100 * parts['total']:5.1f} %  {100 * parts.get('1overf', 0):5.1f} %"
                      f"  {100 * parts.get('id', 0):5.1f} %")
        print("  hand estimate (nV^2/Hz at the input: flicker, thermal)")
        for name, (flicker, thermal) in terms.items():
            print(f"    {name:20} {flicker:7.1f}  {thermal:7.1f}")

    # the summary run is the bench itself, and its generators add up to its total
    assert totals["inoise_spectrum"] * 1e9 == pytest.approx(figure, rel=1e-6)
    assert sum(parts["total"] for parts in shares.values()) == pytest.approx(1, rel=1e-3)
    assert (totals["onoise_rservo"] / totals["onoise_spectrum"]) ** 2 < 1e-12

    assert REVIEW_NV / 1.5 < figure < REVIEW_NV * 1.5
    assert figure == pytest.approx(hand_nv, rel=0.25)
