"""Common-centroid pair: ABBA units, or AABBBBAA units for a pair on a mirrored net pair, in one row or two."""

from rombic.primitives import pair
from rombic.primitives.pair import PairParameters
from rombic.row import OPPOSITE, LayoutError

MATCHING = "common_centroid"

# ABBA ends on a drain, AABBBBAA on the source column
MIRRORED = "AABBBBAA"

# the upper row's unit under each lower row's unit: BAAB puts B where A lies below, so both devices
# share one centroid across the rows as well as along them
UPPER_UNITS = {"ABBA": "BAAB", MIRRORED: MIRRORED}

PARAMETER_SETS = {
    "common_centroid_pair_1": PairParameters("nfet_01v8", w=5.0, l=1.0, fingers=8, current=50),
    "common_centroid_pair_2": PairParameters("nfet_01v8", w=1.0, l=0.15, fingers=2, current=10),
    "common_centroid_pair_3": PairParameters("nfet_01v8_lvt", w=2.0, l=0.5, fingers=2, current=20, m=2),
    "common_centroid_pair_4": PairParameters("pfet_01v8_lvt", w=2.6, l=0.5, fingers=8, current=40, unit=MIRRORED),
    "common_centroid_pair_5": PairParameters("pfet_01v8_lvt", w=5.15, l=1.0, fingers=16, current=80, unit=MIRRORED,
                                             rows=2),
    "common_centroid_pair_6": PairParameters("nfet_01v8", w=3.0, l=1.0, fingers=4, current=20, unit=MIRRORED,
                                             gate_exits=OPPOSITE),
}


def unit_pattern(fingers):
    return "ABBA" * (fingers // 2)


def mirrored_unit_pattern(fingers):
    return MIRRORED * (fingers // 4)


def build(name, parameters):
    if parameters.unit not in UPPER_UNITS:
        raise LayoutError(f"unit = {parameters.unit!r}: a common-centroid pair repeats ABBA or {MIRRORED}")
    if parameters.unit == MIRRORED and parameters.fingers % 4:
        raise LayoutError(f"fingers = {parameters.fingers}: the {MIRRORED} unit holds four fingers of each device")
    if parameters.gate_exits == OPPOSITE and parameters.unit != MIRRORED:
        raise LayoutError(f"gate_exits = {parameters.gate_exits!r}: only a row of {MIRRORED} units is mirrored, "
                          f"so that its gate buses may leave at opposite ends")
    if parameters.gate_exits == OPPOSITE and parameters.rows == 2:
        raise LayoutError(f"gate_exits = {parameters.gate_exits!r}: a pair in two rows joins its gates on risers "
                          f"past the right end, so both leave there")
    if parameters.rows == 2:
        return pair.build_stacked(name, parameters, (parameters.unit, UPPER_UNITS[parameters.unit]))
    if parameters.unit == "ABBA":
        return pair.build(name, parameters, unit_pattern)
    return pair.build(name, parameters, mirrored_unit_pattern, mirrored=True)
