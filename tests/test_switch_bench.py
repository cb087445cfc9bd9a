import pytest

from benches import switch as bench
from rombic import ngspice
from tests.cases.benches import deck_text, run_deck, write_netlists

CELLS = list(bench.all_cells())
FIGURES = [figure for figure, _, _ in bench.LEVELS]


def plain_switch(name, ohms):
    """A cell replaced by one resistor between A and B, with its other ports left unused."""
    return f".subckt {name} A B CK CKB VDD VSS\nRPROBE A B {ohms}\n.ends {name}\n"


def every_figure(log):
    return {figure: ngspice.figures(log, figure) for figure in FIGURES}


def test_deck_prints_every_figure_once_per_cell():
    text = deck_text("switch")
    assert len(FIGURES) == len(set(FIGURES)) == 4
    for figure in FIGURES:
        assert text.count(f"print {figure}\n") == len(CELLS) == 3


@pytest.mark.parametrize("probe, ohms", [("transmission_gate_2", 1234), ("transmission_gate_3", 56.7)])
def test_bench_arithmetic_against_the_hand_value(tmp_path, probe, ohms):
    # With a plain resistor in place of the probe cell, 1 mV across it carries 1 mV / R at
    # every level, so each of the probe's four figures reads R itself.
    netlists = write_netlists(tmp_path, {probe: plain_switch(probe, ohms)})
    log = run_deck(deck_text("switch"), tmp_path, "switch bench with a plain resistor", netlists)
    index = CELLS.index(probe)
    for figure, values in every_figure(log).items():
        assert len(values) == len(CELLS), figure
        assert values[index] == pytest.approx(ohms, rel=1e-6), figure
        others = [value for position, value in enumerate(values) if position != index]
        assert all(abs(value / ohms - 1) > 0.05 for value in others), (figure, others)


def test_low_threshold_set_passes_the_review_case_as_a_schematic(tmp_path):
    # Design review, finding 8: at sf, -40 C and 1.62 V the regular small switch is above
    # 10 kOhm at 1.05 V. The low-threshold set must stay under 1 kOhm there, and every cell
    # must still conduct at all four levels. signoff sim runs the same bench on the extracted cells.
    log = run_deck(deck_text("switch"), tmp_path, "switch bench at sf, -40 C", write_netlists(tmp_path),
                   corner="sf", temp=-40, vdd=1.62)
    figures = every_figure(log)
    at_vcmi = dict(zip(CELLS, figures["ron_1v05_ohm"]))
    assert at_vcmi["transmission_gate_3"] < 1000
    assert at_vcmi["transmission_gate_1"] > 10000
    for values in figures.values():
        assert len(values) == len(CELLS)
        assert all(0 < value < 1e5 for value in values)

