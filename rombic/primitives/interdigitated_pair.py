"""Interdigitated pair: A and B alternate along one row in runs of two fingers."""

from rombic.primitives import pair
from rombic.primitives.pair import PairParameters
from rombic.row import OPPOSITE, LayoutError

MATCHING = "interdigitated"

PARAMETER_SETS = {
    "interdigitated_pair_1": PairParameters("nfet_01v8", w=4.0, l=1.0, fingers=8, current=40),
    "interdigitated_pair_2": PairParameters("nfet_01v8_lvt", w=0.5, l=0.15, fingers=2, current=5),
    "interdigitated_pair_3": PairParameters("pfet_01v8", w=2.0, l=0.5, fingers=2, current=20, m=3),
}


def unit_pattern(fingers):
    return "AABB" * (fingers // 2)


def build(name, parameters):
    if parameters.unit != "ABBA":
        raise LayoutError(f"unit = {parameters.unit!r}: an interdigitated pair repeats AABB only")
    if parameters.rows != 1:
        raise LayoutError(f"rows = {parameters.rows!r}: an interdigitated pair is drawn in one row")
    if parameters.gate_exits == OPPOSITE:
        raise LayoutError(f"gate_exits = {parameters.gate_exits!r}: an interdigitated pair is not drawn as a "
                          f"mirrored row, so its gate buses cannot leave at opposite ends")
    return pair.build(name, parameters, unit_pattern)
