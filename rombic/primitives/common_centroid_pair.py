"""Common-centroid pair: ABBA units along one row, or AABBBBAA units for a pair on a mirrored net pair."""

from rombic.primitives import pair
from rombic.primitives.pair import PairParameters
from rombic.row import LayoutError

MATCHING = "common_centroid"

# ABBA ends on a drain, AABBBBAA on the source column
MIRRORED = "AABBBBAA"

PARAMETER_SETS = {
    "common_centroid_pair_1": PairParameters("nfet_01v8", w=5.0, l=1.0, fingers=8, current=50),
    "common_centroid_pair_2": PairParameters("nfet_01v8", w=1.0, l=0.15, fingers=2, current=10),
    "common_centroid_pair_3": PairParameters("nfet_01v8_lvt", w=2.0, l=0.5, fingers=2, current=20, m=2),
    "common_centroid_pair_4": PairParameters("pfet_01v8_lvt", w=2.6, l=0.5, fingers=8, current=40, unit=MIRRORED),
}


def unit_pattern(fingers):
    return "ABBA" * (fingers // 2)


def mirrored_unit_pattern(fingers):
    return MIRRORED * (fingers // 4)


def build(name, parameters):
    if parameters.unit == "ABBA":
        return pair.build(name, parameters, unit_pattern)
    if parameters.unit != MIRRORED:
        raise LayoutError(f"unit = {parameters.unit!r}: a common-centroid pair repeats ABBA or {MIRRORED}")
    if parameters.fingers % 4:
        raise LayoutError(f"fingers = {parameters.fingers}: the {MIRRORED} unit holds four fingers of each device")
    return pair.build(name, parameters, mirrored_unit_pattern, mirrored=True)
