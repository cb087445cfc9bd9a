import pytest

from benches import cascode as bench
from rombic import ngspice
from rombic.row import FLAVOURS
from tests.cases.benches import deck_text, run_deck, write_netlists

DECK = deck_text("cascode")
CELLS = list(bench.all_cells())
PROBE = "cascode_stack_1"
INDEX = CELLS.index(PROBE) + 1
VDD = 1.62

# Tight tolerances for the second simulation: a 20 mV step at the stack's drain of some 14 MOhm
# moves its 40 uA by about 1.4 nA, a few parts in 100 000, which the default tolerances would blur.
TIGHT = ".options reltol=1e-9 abstol=1e-18 vntol=1e-12"


def run_bench(folder, netlists, deck=None):
    return run_deck(deck or DECK, folder, "cascode bench, schematic cells", netlists)


def nodes(index):
    return [f"gl{index}a", f"gu{index}a", f"d{index}a", f"mid{index}a", f"gl{index}b", f"mid{index}b"]


def bench_with_bias(folder, netlists, indices):
    """The bench as committed, with an operating point first that prints the named cells' nodes."""
    probed = [node for index in indices for node in nodes(index)]
    text = DECK.replace(
        "ac lin 1 1k 1k",
        "op\n" + "".join(f"let v_{node} = v({node})\nprint v_{node}\n" for node in probed) + "ac lin 1 1k 1k")
    log = run_bench(folder, netlists, text)
    bias = {node: ngspice.figures(log, f"v_{node}")[0] for node in probed}
    return ngspice.figures(log, "rout_ratio"), bias


def resistance_by_steps(folder, netlists, ports, gates, drain_level):
    """Output resistance from two operating points 20 mV apart at fixed gate voltages."""
    deck = "\n".join([
        "* second simulation",
        TIGHT,
        "VSUPPLY vdd 0 {vdd}",
        f"X1 {ports} {PROBE}",
        *(f"V{gate} {gate} 0 {level:.9g}" for gate, level in gates.items()),
        f"VD drive 0 {drain_level:.9g}",
        ".control",
        f"dc VD {drain_level - 0.01:.9g} {drain_level + 0.01:.9g} 0.02",
        "let rout = 0.02 / abs(i(vd)[1] - i(vd)[0])",
        "print rout",
        ".endc",
        ".end",
    ]) + "\n"
    return ngspice.figures(run_bench(folder, netlists, deck), "rout")[0]


def test_bench_against_a_second_simulation(tmp_path):
    # The bench finds the ratio by AC with servo-set gates. Here the probe's gates are fixed at
    # the bench's own operating-point values, the stack's drain and then the lower device's
    # drain are stepped by 20 mV, and each resistance is the voltage step over the current step.
    netlists = write_netlists(tmp_path)
    ratios, bias = bench_with_bias(tmp_path / "bench", netlists, [INDEX])
    r_stack = resistance_by_steps(tmp_path / "stack", netlists, "drive gu mid gl 0 0",
                                  {"gl": bias[f"gl{INDEX}a"], "gu": bias[f"gu{INDEX}a"]}, bias[f"d{INDEX}a"])
    r_lower = resistance_by_steps(tmp_path / "lower", netlists, "drive 0 drive gl 0 0",
                                  {"gl": bias[f"gl{INDEX}b"]}, bias[f"mid{INDEX}b"])
    assert r_stack > 10 * r_lower > 0
    assert ratios[INDEX - 1] == pytest.approx(r_stack / r_lower, rel=0.05)


def test_servos_hold_every_cell_at_its_targets(tmp_path):
    # tt_room at 1.62 V on the schematic netlists. The operating point settles on a servo's
    # balance whichever its sign, so this checks where the nodes and gates sit, not the loops' sense.
    _, bias = bench_with_bias(tmp_path, write_netlists(tmp_path), range(1, len(CELLS) + 1))
    for index, name in enumerate(CELLS, start=1):
        nmos = FLAVOURS[bench.all_cells()[name].lower.flavour].rail == "VSS"
        drain = bench.DRAIN if nmos else VDD - bench.DRAIN
        middle = bench.MIDDLE if nmos else VDD - bench.MIDDLE
        assert bias[f"d{index}a"] == pytest.approx(drain, abs=0.003), name
        assert bias[f"mid{index}a"] == pytest.approx(middle, abs=0.003), name
        assert bias[f"mid{index}b"] == pytest.approx(bias[f"mid{index}a"], abs=0.003), name
        for gate in (f"gl{index}a", f"gu{index}a", f"gl{index}b"):
            assert 0 < bias[gate] < VDD, (name, gate, bias[gate])
