"""Common-centroid pair: ABBA units along one row."""

from rombic.primitives import pair
from rombic.primitives.pair import PairParameters

MATCHING = "common_centroid"

PARAMETER_SETS = {
    "common_centroid_pair_1": PairParameters("nfet_01v8", w=5.0, l=1.0, fingers=8, current=50),
    "common_centroid_pair_2": PairParameters("nfet_01v8", w=1.0, l=0.15, fingers=2, current=10),
    "common_centroid_pair_3": PairParameters("nfet_01v8_lvt", w=2.0, l=0.5, fingers=2, current=20, m=2),
}


def unit_pattern(fingers):
    return "ABBA" * (fingers // 2)


def build(name, parameters):
    return pair.build(name, parameters, unit_pattern)
