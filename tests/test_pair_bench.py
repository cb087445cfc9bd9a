import pytest

from benches import pair as bench
from tests.cases.benches import bench_figures, write_netlists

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
    return bench_figures("pair", "gm_mismatch_pct", folder, netlists)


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
