from pathlib import Path

import pytest

from benches import pair as bench
from rombic import ngspice
from tests.cases.benches import write_netlists

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pair.sp"
CELLS = list(bench.all_cells())
PROBE = "common_centroid_pair_1"


def unequal_pair(name, fingers_a, fingers_b):
    """The probe cell as a plain schematic whose halves differ only in finger count."""
    lines = [f".subckt {name} DA DB GA GB S VSS"]
    for index in range(fingers_a):
        lines.append(f"XA{index} DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1")
    for index in range(fingers_b):
        lines.append(f"XB{index} DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def run_bench(folder, netlists):
    text = ngspice.with_header(DECK.read_text(), "pair bench, schematic cells", includes=netlists)
    return ngspice.figures(ngspice.run(text, folder / "run"), "gm_mismatch_pct")


def test_committed_deck_is_the_generated_one():
    assert DECK.read_text() == bench.deck(bench.all_cells())


def test_deck_prints_one_figure_per_cell():
    text = DECK.read_text()
    assert text.count("print gm_mismatch_pct") == len(CELLS) == 6
    for name in CELLS:
        assert f" {name}\n" in text


@pytest.mark.parametrize("fingers_a, fingers_b", [(10, 11), (11, 10)])
def test_bench_arithmetic_against_the_hand_value(tmp_path, fingers_a, fingers_b):
    # Every finger sees the same bias, so gm follows the finger count exactly: 11/10 gives
    # |gA - gB| / mean = 1 / 10.5 = 9.524 %, whichever half is the wider one.
    hand = 100 * abs(fingers_a - fingers_b) / ((fingers_a + fingers_b) / 2)
    netlists = write_netlists(tmp_path, {PROBE: unequal_pair(PROBE, fingers_a, fingers_b)})
    values = run_bench(tmp_path, netlists)
    assert len(values) == len(CELLS)
    probe = CELLS.index(PROBE)
    assert values[probe] == pytest.approx(hand, abs=0.01)
    others = [value for index, value in enumerate(values) if index != probe]
    assert max(others) < 1e-6


def test_missing_cell_fails(tmp_path):
    netlists = write_netlists(tmp_path)
    netlists = [path for path in netlists if path.stem != PROBE]
    with pytest.raises(ngspice.SimulationError):
        run_bench(tmp_path, netlists)


@pytest.mark.parametrize("log, words", [
    ("", "printed no gm_mismatch_pct"),
    ("gm_mismatch_pct = nan\n", "nan"),
    ("gm_mismatch_pct = 1.2.3\n", "not a number"),
    ("gm_mismatch_pct = 0.1\ngm_mismatch_pct = inf\n", "inf"),
])
def test_garbled_output_fails(log, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.figures(log, "gm_mismatch_pct")


def test_figures_keep_their_order():
    assert ngspice.figures("x = 2\ngm_mismatch_pct = 0.5\ngm_mismatch_pct = 0.25\n", "gm_mismatch_pct") == [0.5, 0.25]
