import pytest

from benches import mirror as bench
from tests.cases.benches import bench_figures, write_netlists

CELLS = list(bench.all_cells())
PROBE = "current_mirror_1"


def plain_mirror(name, reference, output):
    """The probe cell as a plain schematic: reference and output fingers of one size, counted apart."""
    lines = [f".subckt {name} IN OUT S VSS"]
    lines += [f"XR{index} IN IN S VSS sky130_fd_pr__nfet_01v8 w=2 l=2" for index in range(reference)]
    lines += [f"XO{index} OUT IN S VSS sky130_fd_pr__nfet_01v8 w=2 l=2" for index in range(output)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def run_bench(folder, netlists):
    return bench_figures("mirror", "ratio_error_pct", folder, netlists)


@pytest.mark.parametrize("output", [44, 36])
def test_bench_arithmetic_against_the_hand_value(tmp_path, output):
    # The probe is drawn 1:4 at 10 uA, so the bench expects 40 uA. With ten reference fingers
    # and every finger at the same gate and drain voltage, each finger carries 1 uA, so 44
    # output fingers give 44 uA and 36 give 36 uA: 10 % off, above and below.
    netlists = write_netlists(tmp_path, {PROBE: plain_mirror(PROBE, 10, output)})
    values = run_bench(tmp_path, netlists)
    assert len(values) == len(CELLS)
    probe = CELLS.index(PROBE)
    assert values[probe] == pytest.approx(10, abs=0.01)
    others = [value for index, value in enumerate(values) if index != probe]
    assert max(others) < 0.01


def test_drawn_cells_meet_the_limit_as_schematics(tmp_path):
    # tt_room at 1.62 V on the schematic netlists; sign-off runs the extracted ones at every corner
    values = run_bench(tmp_path, write_netlists(tmp_path))
    assert len(values) == len(CELLS)
    assert max(values) < 1
