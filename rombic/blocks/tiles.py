"""The OTA's composed tiles: one booster, and the CMFB error amplifier."""

from rombic import compose
from rombic import rules as R
from rombic.compose import Placement, Region
from rombic.ring import ring_width

# room for risers between cells, and for trunks between the two rings, in nm
GAP = 2000
CHANNEL = 1500

BOOSTER_PORTS = ("GC", "F", "VFR", "T", "VCP", "VBP", "VDD", "VSS")
BOOSTER_ORDER = ("YA", "YB", "MB", "GC", "F", "VFR", "T", "VCP", "VBP", "VDD", "VSS")
CMFB_PORTS = ("SP", "SN", "VCM", "CMC", "IBIAS", "VDD", "VSS")
CMFB_ORDER = ("SX", "CT1", "CT2", "CMC", "SP", "SN", "VCM", "IBIAS", "VDD", "VSS")


def at(name, cell, x, y, nets, orientation="0"):
    """Place a cell with the lower left corner of its box at (x, y)."""
    box = Placement(name, cell, (0, 0), orientation).box
    return Placement(name, cell, (x - box.x1, y - box.y1), orientation, nets)


def ring_pitch():
    """From the top of an NMOS region's cells to the bottom of the PMOS region's cells above it."""
    ring = R.RING_CLEARANCE + ring_width(1)
    return ring + CHANNEL + R.NWELL_TAP_ENCLOSURE + ring


def width(cell):
    return cell.cell.bbox().width


def height(cell):
    return cell.cell.bbox().height


def booster(cells):
    """Booster pair and mirror in a p-tap ring, both stacks above them in an n-tap ring."""
    pair, stack, mirror = cells["ota_booster_pair"], cells["ota_booster_stack"], cells["ota_booster_mirror"]
    upper = max(height(pair), height(mirror)) + ring_pitch()
    placements = [
        at("pair", pair, 0, 0, {"DA": "YA", "DB": "YB", "GA": "F", "GB": "VFR", "S": "T", "VSS": "VSS"}),
        at("mirror", mirror, width(pair) + GAP, 0, {"IN": "MB", "OUT": "GC", "S": "VSS", "VSS": "VSS"}),
        at("stack_a", stack, 0, upper,
           {"D": "GC", "GU": "VCP", "MID": "YA", "GL": "VBP", "S": "VDD", "VDD": "VDD"}),
        at("stack_b", stack, width(stack) + GAP, upper,
           {"D": "MB", "GU": "VCP", "MID": "YB", "GL": "VBP", "S": "VDD", "VDD": "VDD"}),
    ]
    regions = [Region("ptap", ("pair", "mirror")), Region("ntap", ("stack_a", "stack_b"))]
    return compose.compose("ota_booster", BOOSTER_PORTS, placements, regions, BOOSTER_ORDER)


def cmfb(cells):
    """Sense pairs above their tails in a p-tap ring, their load above in an n-tap ring."""
    sense, load, tails = cells["ota_sense"], cells["ota_sense_load"], cells["ota_sense_tails"]
    pairs = height(tails) + GAP
    upper = pairs + height(sense) + ring_pitch()
    placements = [
        at("sense_tails", tails, 0, 0, {"DA": "CT1", "DB": "CT2", "GA": "IBIAS", "GB": "IBIAS", "S": "VSS",
                                        "VSS": "VSS"}),
        at("sense_p", sense, 0, pairs, {"DA": "SX", "DB": "CMC", "GA": "SP", "GB": "VCM", "S": "CT1", "VSS": "VSS"}),
        at("sense_n", sense, width(sense) + GAP, pairs,
           {"DA": "SX", "DB": "CMC", "GA": "SN", "GB": "VCM", "S": "CT2", "VSS": "VSS"}, "h"),
        at("sense_load", load, 0, upper, {"DA": "SX", "DB": "CMC", "GA": "SX", "GB": "CMC", "S": "VDD",
                                           "VDD": "VDD"}),
    ]
    regions = [Region("ptap", ("sense_tails", "sense_p", "sense_n")), Region("ntap", ("sense_load",))]
    return compose.compose("ota_cmfb", CMFB_PORTS, placements, regions, CMFB_ORDER)
