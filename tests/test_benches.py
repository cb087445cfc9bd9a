import pytest

from benches import capacitor, cascode, mirror, pair, switch
from rombic import ngspice
from tests.cases.benches import deck_text, run_deck, write_netlists

# generator, figure it prints, cells it measures, and the cell left out in the missing-cell case
BENCHES = {
    "pair": (pair, "gm_mismatch_pct", 9, "common_centroid_pair_1"),
    "mirror": (mirror, "ratio_error_pct", 4, "current_mirror_1"),
    "cascode": (cascode, "rout_ratio", 4, "cascode_stack_1"),
    "capacitor": (capacitor, "ratio_error_pct", 3, "mim_array_2"),
    "switch": (switch, "ron_1v05_ohm", 3, "transmission_gate_2"),
}


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_committed_deck_is_the_generated_one(bench):
    generator = BENCHES[bench][0]
    assert deck_text(bench) == generator.deck(generator.all_cells())


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_deck_prints_one_figure_per_cell(bench):
    generator, figure, count, _ = BENCHES[bench]
    text = deck_text(bench)
    cells = list(generator.all_cells())
    assert text.count(f"print {figure}") == len(cells) == count
    for name in cells:
        assert f" {name}\n" in text


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_missing_cell_fails(tmp_path, bench):
    left_out = BENCHES[bench][3]
    netlists = [path for path in write_netlists(tmp_path) if path.stem != left_out]
    with pytest.raises(ngspice.SimulationError):
        run_deck(deck_text(bench), tmp_path, f"{bench} bench without {left_out}", netlists)


@pytest.mark.parametrize("bench", sorted(BENCHES))
@pytest.mark.parametrize("log, words", [
    ("", "printed no {figure}"),
    ("{figure} = nan\n", "nan"),
    ("{figure} = -nan\n", "nan"),
    ("{figure} = 1.2.3\n", "not a number"),
    ("{figure} = 0.1e\n", "not a number"),
    ("{figure} = 12,5\n", "not a number"),
    ("{figure} = 0.1\n{figure} = inf\n", "inf"),
])
def test_garbled_output_fails(bench, log, words):
    figure = BENCHES[bench][1]
    with pytest.raises(ngspice.SimulationError, match=words.format(figure=figure)):
        ngspice.figures(log.format(figure=figure), figure)
