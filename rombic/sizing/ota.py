"""OTA sizing from the gm/Id tables: both candidates, their figures at every corner, and blocks/ota/sizing.toml.

Every device gets its current from the budget and its width from a gm/Id and L at tt_room. The other
corners keep those widths and currents and read gm, gds and capacitances from their own tables, so
each prediction is what the sized circuit does at that corner, at the node voltages of the design.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from rombic.sizing.lut import LUT, OutOfTable, Table, TableError
from rombic.sizing.sweeps import SPECIFICATION, corners

SIZING = Path("blocks/ota/sizing.toml")
REPORT = Path("doc/ota_sizing.md")

VDD = 1.62
VDD_SUPPLY_ROW = 1.8
VCMI = 1.05
VCM = 0.8
CLOAD = 1e-12
MARGIN = 0.05
DESIGN_CORNER = "tt_room"
HEADROOM_CORNER = "ss_cold"
PLAIN_CORNERS = ("ss_hot", "ff_hot")
PLAIN_PHASE_MARGIN = 60.0

# design node voltages: folding node, NMOS cascode source, tail
FOLD_DROP = 0.3
SINK_DROP = 0.25

# pairs on a mirrored net pair repeat units that end on the source column, four fingers a side each
MIRRORED_UNIT = "AABBBBAA"
MIRRORED_PAIRS = ("pair", "share", "sense", "sense_load")

# the share at L = 1 um is 44.7 um long in one row; in two it fits the height of the PMOS band
TWO_ROW_PAIRS = ("share",)
SENSE_FINGERS = 4

# the input pair's gates leave at opposite ends, so INP and INN reach it alike from either side
OPPOSITE_EXIT_PAIRS = ("pair",)

# wiring that the layout may add, in fF per net: the folding nodes, the booster outputs, the outputs and
# each booster's inner nets
WIRING_FF = {"FP": 25.0, "FN": 25.0, "GCP": 5.0, "GCN": 5.0, "OUTP": 15.0, "OUTN": 15.0,
             "YAP": 3.0, "YBP": 3.0, "MBP": 3.0, "YAN": 3.0, "YBN": 3.0, "MBN": 3.0}
BOOSTER_NETS = ("GCP", "GCN", "YAP", "YBP", "MBP", "YAN", "YBN", "MBN")

# side in um of the MIM capacitor from each booster output to VDD. The budgeted ac run with GCP and GCN
# bare read 61.65 degrees at fs_hot without it, and 66.44 with 3 um. On the extracted OTA, 3 um left
# 58.52 degrees at fs_hot, so the side is 5 um (the OTA laid out whole, in doc/design.md).
BOOSTER_COMPENSATION_SIDE = 5.0

# finger widths are kept on this grid, in um
WIDTH_GRID = 0.05
MAX_FINGER = 10.0
SHORTEST = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}

# the CMFB sensor that the CMFB study in doc/design.md chose
SENSOR = "resistors"

# res_xhigh_po_0p35 reads 7.376 MOhm for 1 mm at tt in an ngspice operating point
SENSE_OHMS_PER_UM = 7376.0

# Each sensor resistor is a chain of straight legs of this length in um, 0.83 MOhm each at tt. The sizing
# takes the fewest legs between 5 and 10 MOhm whose worst-corner gain, with the resistors' load, keeps the
# plan's gain budget plus the 3 dB by which a prediction may stray from simulation (design review,
# finding 18). Fewer legs take less area and let less of the outputs' current into the sensor.
SENSE_LEG = 113.0
SENSE_OHMS_RANGE = (5e6, 10e6)
GAIN_BUDGET_DB = {"plain": 63.0, "boosted": 66.0}

# Side in um of the MIM bridge across each resistor. The CMFB study's scan of sides at 5, 7.5 and 10 MOhm,
# on the netlist with the legs split, read its best worst-corner CMFB phase margin at 2 to 2.25 um at
# every resistance; 1.5 um and 3 um lost 10 to 30 degrees (doc/design.md, "The sensor's resistance and
# bridges"). The bridge sets the share of the outputs that reaches the sense node above the strip's own
# corner, so it follows the sense node's capacitance, which the resistance hardly moves.
BRIDGE_SIDE = 2.0


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Budget:
    """Branch currents in uA, per side where it says so."""

    tail: float
    branch: float
    share: float
    sense_tail: float
    booster_tail: float
    booster_top: float
    ibias: float = 10.0
    bias_branch: float = 10.0

    @property
    def top(self):
        return self.branch + self.tail / 2

    @property
    def fixed_top(self):
        return self.top - self.share


@dataclass(frozen=True)
class Choice:
    """A device's flavour, L in um, and the gm/Id (1/V) it is sized for at its design current.

    scale draws the sized finger with W and L both multiplied, so the finger keeps its W/L and its
    overdrive with scale squared times the gate area. width, when given, fixes the finger's width in um
    instead of the gm/Id.
    """

    flavour: str
    length: float
    gm_id: float
    scale: float = 1.0
    width: float = None

    @property
    def drawn_length(self):
        return self.length * self.scale


@dataclass(frozen=True)
class Candidate:
    name: str
    budget: Budget
    boosted: bool
    pair: Choice
    sink: Choice
    ncas: Choice
    top: Choice
    pcas: Choice
    share: Choice
    sense: Choice
    booster: Choice = None
    booster_load: Choice = None
    unit_current: float = 5.0
    pcas_fingers: int = 6
    ncas_fingers: int = 4
    pair_fingers: int = 8


# The boosted candidate's CMFB share, and its diode in the sense load, are sized at L = 0.5 um and drawn
# at 1 um with the same W/L and current per finger. At 0.5 um they sat close to triode and gave most of
# the folding node's conductance, which turned booster noise into output current, and they set about two
# thirds of the offset variance (design review, finding 17).
SHARE = Choice("pfet_01v8_lvt", 0.5, 9, scale=2.0)

# the booster pair's fingers are 1 um wide for its flicker noise, which reaches the output through the
# folding node (design review, finding 17)
BOOSTER_PAIR = Choice("nfet_01v8", 0.5, 16, width=1.0)

CANDIDATES = (
    Candidate(
        "plain",
        Budget(tail=80, branch=45, share=60, sense_tail=20, booster_tail=0, booster_top=0),
        boosted=False,
        pair=Choice("nfet_01v8", 1.0, 20),
        sink=Choice("nfet_01v8", 2.0, 13.5),
        ncas=Choice("nfet_01v8", 1.0, 15),
        top=Choice("pfet_01v8", 2.0, 9),
        pcas=Choice("pfet_01v8_lvt", 1.0, 11),
        share=Choice("pfet_01v8_lvt", 0.5, 9),
        sense=Choice("nfet_01v8_lvt", 0.5, 15),
    ),
    Candidate(
        "boosted",
        Budget(tail=120, branch=70, share=80, sense_tail=20, booster_tail=5, booster_top=5),
        boosted=True,
        pair=Choice("nfet_01v8", 1.0, 18),
        sink=Choice("nfet_01v8", 2.0, 13.5),
        ncas=Choice("nfet_01v8", 1.0, 15),
        top=Choice("pfet_01v8", 2.0, 9),
        pcas=Choice("pfet_01v8_lvt", 0.5, 11),
        share=SHARE,
        sense=Choice("nfet_01v8_lvt", 0.5, 15),
        booster=BOOSTER_PAIR,
        booster_load=Choice("nfet_01v8", 1.0, 14),
    ),
)


# widths

def on_grid(width):
    return max(WIDTH_GRID, round(width / WIDTH_GRID) * WIDTH_GRID)


def finger_width(tables, choice, current, fingers, vds, vsb=0.0):
    """Width of one finger, in um, for current (uA) over fingers at the choice's gm/Id, or its fixed width."""
    if choice.width is not None:
        return round(on_grid(choice.width), 2)
    table = tables.get(choice.flavour, DESIGN_CORNER)
    sized = table.size(current * 1e-6, choice.gm_id, choice.length, vds, vsb)
    return round(on_grid(sized.width / fingers * choice.scale), 2)


def even_fingers(width):
    count = max(2, math.ceil(width / MAX_FINGER))
    return count + count % 2


def triode_width(tables, flavour, length, current, vgs, vds):
    """Width, in um, of a device that carries current (uA) at vgs with only vds across it."""
    density = tables.get(flavour, DESIGN_CORNER).value("id", length, vgs, vds)
    return round(on_grid(current * 1e-6 / density), 2)


def device(flavour, w, l, fingers):
    return {"flavour": flavour, "w": w, "l": l, "fingers": fingers}


def check_budget(candidate):
    budget, unit = candidate.budget, candidate.unit_current
    if budget.share < 0.6 * budget.top:
        raise SizingError(f"{candidate.name}: the CMFB share of {budget.share:g} uA is under 60 % of the "
                          f"{budget.top:g} uA top source")
    if budget.branch < 1.1 * budget.tail / 2:
        raise SizingError(f"{candidate.name}: the cascode branch of {budget.branch:g} uA is under I_tail / 2 "
                          f"plus 10 %")
    for current in (budget.tail, budget.branch, budget.share, budget.fixed_top, budget.sense_tail):
        if current % unit:
            raise SizingError(f"{candidate.name}: {current:g} uA is no whole number of {unit:g} uA units")


@dataclass(frozen=True)
class Widths:
    """Finger widths in um: the units of the two mirror families and the share, and each sized device."""

    sink: float
    top: float
    share: float
    pair: float
    ncas: float
    pcas: float
    sense: float


def finger_widths(candidate, tables):
    budget, unit = candidate.budget, candidate.unit_current
    out_vds = VCM - SINK_DROP
    tail_node = VCMI - tables.get(candidate.pair.flavour, DESIGN_CORNER).vgs_for_gm_id(
        candidate.pair.gm_id, candidate.pair.length, VDD - FOLD_DROP - 0.35, 0.35)
    return Widths(
        sink=finger_width(tables, candidate.sink, unit, 1, SINK_DROP),
        top=finger_width(tables, candidate.top, unit, 1, FOLD_DROP),
        share=finger_width(tables, candidate.share, unit, 1, FOLD_DROP),
        pair=finger_width(tables, candidate.pair, budget.tail / 2, candidate.pair_fingers,
                          VDD - FOLD_DROP - tail_node, tail_node),
        ncas=finger_width(tables, candidate.ncas, budget.branch, candidate.ncas_fingers, out_vds, SINK_DROP),
        pcas=finger_width(tables, candidate.pcas, budget.branch, candidate.pcas_fingers,
                          VDD - FOLD_DROP - VCM, FOLD_DROP),
        sense=finger_width(tables, candidate.sense, budget.sense_tail / 2, SENSE_FINGERS,
                           VDD - 0.7 - (VCM - 0.55), VCM - 0.55),
    )


def core_cells(candidate, widths):
    """The signal path, its CMFB and the bias mirrors, each a copy of the unit current."""
    budget, unit = candidate.budget, candidate.unit_current
    sink, top, share = candidate.sink, candidate.top, candidate.share

    def units(current):
        return int(current // unit)

    return {
        "pair": {"kind": "common_centroid_pair", "current": budget.tail / 2,
                 **device(candidate.pair.flavour, widths.pair, candidate.pair.length, candidate.pair_fingers)},
        "tail": {"kind": "current_mirror", "current": budget.ibias, "ratio": int(budget.tail // budget.ibias),
                 **device(sink.flavour, widths.sink, sink.length, units(budget.ibias))},
        "sink": {"kind": "cascode_stack", "current": float(budget.branch),
                 "lower": device(sink.flavour, widths.sink, sink.length, units(budget.branch)),
                 "upper": device(candidate.ncas.flavour, widths.ncas, candidate.ncas.length, candidate.ncas_fingers)},
        "top": {"kind": "cascode_stack", "current": float(budget.branch),
                "lower": device(top.flavour, widths.top, top.length, units(budget.fixed_top)),
                "upper": device(candidate.pcas.flavour, widths.pcas, candidate.pcas.length, candidate.pcas_fingers)},
        "share": {"kind": "common_centroid_pair", "current": float(budget.share),
                  **device(share.flavour, widths.share, share.drawn_length, units(budget.share))},
        "sense": {"kind": "common_centroid_pair", "current": budget.sense_tail / 2,
                  **device(candidate.sense.flavour, widths.sense, candidate.sense.length, SENSE_FINGERS)},
        "sense_load": {"kind": "common_centroid_pair", "current": float(budget.sense_tail),
                       **device(share.flavour, widths.share, share.drawn_length, units(budget.sense_tail))},
        "sense_tails": {"kind": "common_centroid_pair", "current": float(budget.sense_tail),
                        **device(sink.flavour, widths.sink, sink.length, units(budget.sense_tail))},
        "bias_p": {"kind": "current_mirror", "current": budget.bias_branch, "ratio": 1,
                   **device(top.flavour, widths.top, top.length, units(budget.bias_branch))},
        "bias_sinks": {"kind": "common_centroid_pair", "current": budget.bias_branch,
                       **device(sink.flavour, widths.sink, sink.length, units(budget.bias_branch))},
    }


def cascode_biases(candidate, tables, widths):
    budget = candidate.budget
    return {
        "vcn": cascode_bias(tables, candidate.ncas, widths.ncas * candidate.ncas_fingers / budget.branch,
                            candidate.sink.flavour, candidate.sink.length, budget.bias_branch, SINK_DROP),
        "vcp": cascode_bias(tables, candidate.pcas, pcas_width_per_ua(candidate, widths),
                            candidate.pcas.flavour, 1.0, budget.bias_branch, FOLD_DROP),
    }


def pcas_width_per_ua(candidate, widths):
    return widths.pcas * candidate.pcas_fingers / candidate.budget.branch


def set_units(cells):
    for name, entry in cells.items():
        if entry["kind"] == "common_centroid_pair":
            entry["unit"] = MIRRORED_UNIT if name in MIRRORED_PAIRS else "ABBA"
            if name in TWO_ROW_PAIRS:
                entry["rows"] = 2
            if name in OPPOSITE_EXIT_PAIRS:
                entry["gate_exits"] = "opposite"


def size(candidate, tables):
    """The primitive parameters of every OTA cell; widths from the tt_room tables."""
    check_budget(candidate)
    widths = finger_widths(candidate, tables)
    cells = core_cells(candidate, widths)
    cells.update(cascode_biases(candidate, tables, widths))
    if candidate.boosted:
        cells.update(booster_cells(candidate, tables, widths.sink, widths.top, pcas_width_per_ua(candidate, widths)))
    set_units(cells)
    return cells


def cascode_bias(tables, upper, width_per_ua, lower_flavour, lower_length, current, drop):
    """A self-biased stack: the upper device at the cascode's density, the lower one in triode with
    drop across it, both gates on the stack's drain. Its drain biases the cascodes and its middle node
    sits drop from the rail.
    """
    upper_w = round(on_grid(width_per_ua * current), 2)
    table = tables.get(upper.flavour, DESIGN_CORNER)
    vgs_upper = table.vgs_for_density(current * 1e-6 / upper_w, upper.length, 0.5, drop)
    lower_w = triode_width(tables, lower_flavour, lower_length, current, vgs_upper + drop, drop)
    return {"kind": "cascode_stack", "current": float(current),
            "lower": device(lower_flavour, lower_w, lower_length, 1),
            "upper": device(upper.flavour, upper_w, upper.length, 1)}


def booster_cells(candidate, tables, wn, wp, pcas_width_per_ua):
    """One NMOS-input folded amplifier per PMOS cascode: its pair compares the folding node with the
    bias stack's middle node, and its output drives the cascode's gate.
    """
    budget = candidate.budget
    half = budget.booster_tail / 2
    fold = budget.booster_top - half
    booster_w = finger_width(tables, candidate.booster, half, 2, 0.6, VDD - FOLD_DROP - 0.85)
    load_w = finger_width(tables, candidate.booster_load, fold, 2, 0.6)
    cascode_w = round(on_grid(pcas_width_per_ua * fold), 2)
    tail_w = round(on_grid(wn * half / candidate.unit_current), 2)
    top_fingers = budget.booster_top / candidate.unit_current
    if top_fingers != int(top_fingers):
        raise SizingError(f"booster top source of {budget.booster_top:g} uA is no whole number of units")
    return {
        "booster_pair": {"kind": "common_centroid_pair", "current": half,
                         **device(candidate.booster.flavour, booster_w, candidate.booster.drawn_length, 2)},
        "booster_stack": {"kind": "cascode_stack", "current": float(fold),
                          "lower": device(candidate.top.flavour, wp, candidate.top.length, int(top_fingers)),
                          "upper": device(candidate.pcas.flavour, cascode_w, candidate.pcas.length, 1)},
        "booster_mirror": {"kind": "current_mirror", "current": float(fold), "ratio": 1,
                           **device(candidate.booster_load.flavour, load_w, candidate.booster_load.length, 2)},
        "booster_tails": {"kind": "common_centroid_pair", "current": float(budget.booster_tail),
                          **device(candidate.sink.flavour, tail_w, candidate.sink.length, 2)},
    }


# tables

class Tables:
    """Tables by flavour and corner, loaded once."""

    def __init__(self, folder=LUT):
        self.folder = Path(folder)
        self._loaded = {}

    def get(self, flavour, corner):
        key = (flavour, corner)
        if key not in self._loaded:
            self._loaded[key] = Table.load(flavour, corner, self.folder)
        return self._loaded[key]


def total_width(entry):
    return entry["w"] * entry["fingers"]


def operating(tables, corner, entry, current, vds, vsb=0.0):
    """A drawn device at its current (uA) and corner: VGS from the current density, then the rest."""
    table = tables.get(entry["flavour"], corner)
    width = total_width(entry)
    length = entry["l"]
    vgs = table.vgs_for_density(current * 1e-6 / width, length, vds, vsb)
    return table.operating(width, length, vgs, vds, vsb)


def mirrored(tables, corner, entry, unit_current, vds):
    """Output over reference current of a mirror device at vds, against its diode at the same density."""
    table = tables.get(entry["flavour"], corner)
    density = unit_current * 1e-6 / entry["w"]

    # a diode's VDS equals its VGS; a few passes settle it well under a millivolt
    vgs = 0.7
    for _ in range(4):
        vgs = table.vgs_for_density(density, entry["l"], vgs)
    return table.value("id", entry["l"], vgs, vds) / table.value("id", entry["l"], vgs, vgs)


# predictions

@dataclass
class Prediction:
    gain_db: float
    ugf_mhz: float
    phase_margin_deg: float
    fold_pole_mhz: float
    out_low: float
    out_high: float
    rout_mohm: float
    gm1_ms: float

    @property
    def range_vpp(self):
        return 2 * (self.out_high - self.out_low)


def parallel(*resistances):
    return 1.0 / sum(1.0 / value for value in resistances if value not in (None, math.inf))


def predict(candidate, cells, tables, corner, sense_length=None, vdd=VDD):
    """The prediction at corner, with resistors of sense_length um from each output to the sense node,
    or no sensor load when it is None."""
    budget = candidate.budget
    fold = vdd - FOLD_DROP
    half = budget.tail / 2

    tail_node = pair_source(candidate, cells, tables, corner, vdd)
    pair = operating(tables, corner, cells["pair"], half, fold - tail_node, tail_node)

    top = operating(tables, corner, cells["top"]["lower"], budget.fixed_top, FOLD_DROP)
    share = operating(tables, corner, cells["share"], budget.share, FOLD_DROP)
    pcas = operating(tables, corner, cells["top"]["upper"], budget.branch, fold - VCM, FOLD_DROP)
    sink = operating(tables, corner, cells["sink"]["lower"], budget.branch, SINK_DROP)
    ncas = operating(tables, corner, cells["sink"]["upper"], budget.branch, VCM - SINK_DROP, SINK_DROP)
    sense = operating(tables, corner, cells["sense"], budget.sense_tail / 2, vdd - 0.7 - (VCM - 0.55),
                      VCM - 0.55)

    fold_resistance = 1.0 / (pair.gds + top.gds + share.gds)
    cascode_gain = (pcas.gm + pcas.gmb) / pcas.gds
    boost = booster_gain(candidate, cells, tables, corner, fold) if candidate.boosted else 0.0
    r_up = (1 + boost) * cascode_gain * fold_resistance + fold_resistance
    r_down = (ncas.gm + ncas.gmb) / ncas.gds / sink.gds + 1 / sink.gds
    r_sense = math.inf if sense_length is None else sense_resistance(corner, sense_length)
    rout = parallel(r_up, r_down, r_sense)
    gain_db = 20 * math.log10(pair.gm * rout)

    # the opposite input hangs on each output in the unity loop
    out_cap = CLOAD + pcas.cdd + ncas.cdd + sense.cgg / 2 + pair.cgg
    ugf = pair.gm / (2 * math.pi * out_cap)
    fold_cap = pcas.cgg + top.cdd + share.cdd + pair.cdd
    if candidate.boosted:
        booster = operating(tables, corner, cells["booster_pair"], budget.booster_tail / 2, 0.6,
                            fold - 0.85)
        fold_cap += booster.cgg
    fold_pole = (pcas.gm + pcas.gmb) / (2 * math.pi * fold_cap)
    phase_margin = 90 - math.degrees(math.atan(ugf / fold_pole))

    out_low = sink.vdsat + ncas.vdsat + 2 * MARGIN
    out_high = vdd - top.vdsat - pcas.vdsat - 2 * MARGIN
    return Prediction(gain_db, ugf / 1e6, phase_margin, fold_pole / 1e6, out_low, out_high, rout / 1e6,
                      pair.gm * 1e3)


def booster_gain(candidate, cells, tables, corner, fold):
    budget = candidate.budget
    half = budget.booster_tail / 2
    branch = budget.booster_top - half
    pair = operating(tables, corner, cells["booster_pair"], half, 0.6, fold - 0.85)
    top = operating(tables, corner, cells["booster_stack"]["lower"], budget.booster_top, FOLD_DROP)
    cascode = operating(tables, corner, cells["booster_stack"]["upper"], branch, 0.6, FOLD_DROP)
    load = operating(tables, corner, cells["booster_mirror"], branch, 0.6)
    fold_resistance = 1.0 / (pair.gds + top.gds)
    r_up = (cascode.gm + cascode.gmb) / cascode.gds * fold_resistance + fold_resistance
    return pair.gm * parallel(r_up, 1 / load.gds)


def sense_resistance(corner, length):
    """res_xhigh_po of length um from each output to the sense node, at the corner's resistor spread."""
    spread = {"ss": 1.15, "ff": 0.85}.get(corner.split("_")[0], 1.0)
    return SENSE_OHMS_PER_UM * length * spread


@dataclass(frozen=True)
class SensorNetwork:
    """The resistive sensor: each resistor's length in um and legs, the bridge's side in um, and the
    worst-corner gain (corner, dB) that it leaves."""

    length: float
    legs: int
    bridge_side: float
    worst_gain: tuple

    @property
    def megaohms(self):
        return self.length * SENSE_OHMS_PER_UM / 1e6


def sensor_network(candidate, cells, tables, corner_names):
    """The fewest legs in SENSE_OHMS_RANGE whose worst-corner gain keeps the candidate's budget plus the
    prediction's tolerance; the most legs in range, when none does."""
    fewest, most = (math.ceil(ohms / SENSE_OHMS_PER_UM / SENSE_LEG - 1e-9) for ohms in SENSE_OHMS_RANGE)
    if fewest * SENSE_LEG * SENSE_OHMS_PER_UM > SENSE_OHMS_RANGE[1]:
        raise SizingError(f"no whole number of {SENSE_LEG:g} um legs lies between "
                          f"{SENSE_OHMS_RANGE[0] / 1e6:g} and {SENSE_OHMS_RANGE[1] / 1e6:g} MOhm")
    most = min(most, math.floor(SENSE_OHMS_RANGE[1] / SENSE_OHMS_PER_UM / SENSE_LEG + 1e-9))
    target = GAIN_BUDGET_DB[candidate.name] + GAIN_TOLERANCE_DB
    found = None
    for legs in range(fewest, most + 1):
        length = legs * SENSE_LEG
        gain = worst({corner: predict(candidate, cells, tables, corner, length).gain_db for corner in corner_names})
        found = SensorNetwork(length, legs, BRIDGE_SIDE, gain)
        if gain[1] >= target:
            break
    return found


def sensor_meets(candidate, network):
    return network.worst_gain[1] >= GAIN_BUDGET_DB[candidate.name] + GAIN_TOLERANCE_DB


def supply_current(candidate, cells, tables, corner=DESIGN_CORNER, tail_ratio=1):
    """Current from the supply at 1.8 V, in uA: every branch that reaches VDD, with the NMOS bias
    family's outputs scaled by their drains' voltages from the tables.
    """
    budget = candidate.budget
    unit = candidate.unit_current
    n_entry = {**cells["tail"], "fingers": 1}

    def nmos(current, vds):
        return current * mirrored(tables, corner, n_entry, unit, vds)

    tail = nmos(budget.tail * tail_ratio, VCMI - 0.7)
    sinks = 2 * nmos(budget.branch, SINK_DROP)
    sense = nmos(budget.sense_tail, 0.25) * 2
    bias = 2 * nmos(budget.bias_branch, 0.6) + budget.bias_branch
    total = tail + sinks + sense + bias + budget.ibias
    if candidate.boosted:
        total += 4 * budget.booster_top
    return total


def headroom(candidate, cells, tables, corner=HEADROOM_CORNER):
    """Margins of the headroom stack at ss -40 C: output high, output low and input pair, in V."""
    prediction = predict(candidate, cells, tables, corner)
    budget = candidate.budget
    tail = operating(tables, corner, cells["tail"] | {"fingers": cells["tail"]["fingers"] * cells["tail"]["ratio"]},
                     budget.tail, 0.3)
    pair_vgs = VCMI - pair_source(candidate, cells, tables, corner)
    return {
        "output high": prediction.out_high - (VCM + 0.25),
        "output low": (VCM - 0.25) - prediction.out_low,
        "input pair": VCMI - (pair_vgs + tail.vdsat) - MARGIN,
    }


def pair_source(candidate, cells, tables, corner, vdd=VDD):
    """The tail node under inputs at VCMI; a few passes settle the pair's body effect."""
    table = tables.get(cells["pair"]["flavour"], corner)
    width = total_width(cells["pair"])
    node = 0.35
    for _ in range(3):
        node = VCMI - table.vgs_for_density(candidate.budget.tail / 2 * 1e-6 / width, cells["pair"]["l"],
                                           vdd - FOLD_DROP - node, node)
    return node


# agreement with simulation

GAIN_TOLERANCE_DB = 3.0
UGF_TOLERANCE = 0.25


def disagreements(predicted, simulated):
    """What separates a prediction from a simulated (gain dB, UGF MHz) pair beyond 3 dB or 25 %."""
    (gain, ugf), (gain_simulated, ugf_simulated) = predicted, simulated
    if min(ugf, ugf_simulated) <= 0:
        raise SizingError(f"a UGF of {min(ugf, ugf_simulated):g} MHz cannot be compared")
    found = []
    if abs(gain - gain_simulated) > GAIN_TOLERANCE_DB:
        found.append(f"gain {gain:.2f} dB predicted, {gain_simulated:.2f} dB simulated")
    if abs(ugf / ugf_simulated - 1) > UGF_TOLERANCE:
        found.append(f"UGF {ugf:.1f} MHz predicted, {ugf_simulated:.1f} MHz simulated")
    return found


# picks

def worst(figures, lowest=True):
    """The corner with the least figure (or the greatest), from a mapping of corner to figure."""
    if not figures:
        raise SizingError("no figures to compare")
    pick = min if lowest else max
    corner = pick(figures, key=lambda name: figures[name])
    return corner, figures[corner]


def limits(specification=SPECIFICATION):
    try:
        data = tomllib.loads(Path(specification).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the limits from {specification}: {error}") from None
    rows = {row["name"]: row for row in data.get("spec", [])}
    for name in ("dc_gain", "unity_gain_frequency", "phase_margin", "supply_current"):
        if name not in rows:
            raise SizingError(f"{specification} has no {name} row")
    return {"gain_db": rows["dc_gain"]["min"], "ugf_mhz": rows["unity_gain_frequency"]["min"],
            "phase_margin_deg": rows["phase_margin"]["min"], "supply_ua": rows["supply_current"]["max"]}


def plain_holds(predictions, bounds):
    """The plan's rule: the plain candidate stays only if it meets gain, UGF and a 60 degree phase
    margin at ss_hot and ff_hot.
    """
    for corner in PLAIN_CORNERS:
        if corner not in predictions:
            raise SizingError(f"no prediction at {corner}")
        found = predictions[corner]
        if (found.gain_db < bounds["gain_db"] or found.ugf_mhz < bounds["ugf_mhz"]
                or found.phase_margin_deg < max(PLAIN_PHASE_MARGIN, bounds["phase_margin_deg"])):
            return False
    return True


@dataclass
class Study:
    candidate: Candidate
    cells: dict
    predictions: dict
    supply: float
    doubled_tail: float
    sensor: SensorNetwork = None
    halved_gain: tuple = None
    halved_note: str = ""
    headroom: dict = field(default_factory=dict)


def halve_cascodes(cells):
    """Both cascode lengths halved, as the gain fault does, held at the shortest modelled length."""
    changed = {name: dict(entry) for name, entry in cells.items()}
    notes = []
    for name in ("sink", "top"):
        upper = dict(changed[name]["upper"])
        halved = upper["l"] / 2
        shortest = SHORTEST[upper["flavour"]]
        if halved < shortest:
            notes.append(f"{upper['flavour']} has no model under {shortest:g} um, so the {name} cascode is "
                         f"held at {shortest:g} um instead of {halved:g} um")
            halved = shortest
        upper["l"] = halved
        changed[name]["upper"] = upper
    return changed, "; ".join(notes)


def study(candidate, tables, corner_names):
    cells = size(candidate, tables)
    network = sensor_network(candidate, cells, tables, corner_names)
    predictions = {corner: predict(candidate, cells, tables, corner, network.length) for corner in corner_names}
    halved, note = halve_cascodes(cells)
    halved_gain = worst({corner: predict(candidate, halved, tables, corner, network.length).gain_db
                         for corner in corner_names})
    return Study(candidate, cells, predictions,
                 supply=supply_current(candidate, cells, tables),
                 doubled_tail=supply_current(candidate, cells, tables, tail_ratio=2), sensor=network,
                 halved_gain=halved_gain, halved_note=note,
                 headroom=headroom(candidate, cells, tables))


def choose(studies, bounds):
    plain = studies["plain"]
    return "plain" if plain_holds(plain.predictions, bounds) else "boosted"


# outputs

def sizing_toml(chosen, sensor=SENSOR):
    lines = ["# Written by rombic.sizing.ota from the gm/Id tables (make lut); do not edit.",
             f'candidate = "{chosen.candidate.name}"', f'sensor = "{sensor}"', ""]
    budget = chosen.candidate.budget
    lines.append("[currents]")
    for name in ("tail", "branch", "top", "share", "sense_tail", "booster_tail", "booster_top", "ibias",
                 "bias_branch"):
        lines.append(f"{name} = {getattr(budget, name):g}")
    if chosen.candidate.boosted:
        lines += ["", "# MIM capacitor from each booster output to VDD, side in um", "[compensation]",
                  f"booster_side = {_toml(BOOSTER_COMPENSATION_SIDE)}"]
    lines += ["", "# the resistive sensor: res_xhigh_po_0p35 from each output to SM in straight legs, a MIM bridge",
              "# across each, side in um", "[sensor_network]", f"length = {_toml(float(chosen.sensor.length))}",
              f"legs = {chosen.sensor.legs}", f"bridge_side = {_toml(float(chosen.sensor.bridge_side))}"]
    lines += ["", "# wiring budget, fF per net"]
    lines.append("[wiring]")
    for net, value in wiring(chosen.candidate).items():
        lines.append(f"{net} = {_toml(value)}")
    for name, entry in chosen.cells.items():
        lines += ["", f"[cell.{name}]"]
        for key, value in entry.items():
            if isinstance(value, dict):
                inner = ", ".join(f"{inner_key} = {_toml(inner_value)}" for inner_key, inner_value in value.items())
                lines.append(f"{key} = {{{inner}}}")
            else:
                lines.append(f"{key} = {_toml(value)}")
    return "\n".join(lines) + "\n"


def wiring(candidate):
    return {net: value for net, value in WIRING_FF.items() if candidate.boosted or net not in BOOSTER_NETS}


def _toml(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return f"{value:g}" if "." in f"{value:g}" or "e" in f"{value:g}" else f"{value:g}.0"
    return str(value)


def table_lines(found):
    lines = ["| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Fold pole (MHz) | Rout (MOhm) | Output per side (V) |",
             "|---|---|---|---|---|---|---|"]
    for corner, prediction in found.predictions.items():
        lines.append(f"| {corner} | {prediction.gain_db:.1f} | {prediction.ugf_mhz:.0f} | "
                     f"{prediction.phase_margin_deg:.0f} | {prediction.fold_pole_mhz:.0f} | "
                     f"{prediction.rout_mohm:.2f} | {prediction.out_low:.2f} to {prediction.out_high:.2f} |")
    return lines


def summary_lines(found, bounds):
    corner, gain = worst({name: item.gain_db for name, item in found.predictions.items()})
    ugf_corner, ugf = worst({name: item.ugf_mhz for name, item in found.predictions.items()})
    pm_corner, pm = worst({name: item.phase_margin_deg for name, item in found.predictions.items()})
    efficiency = found.predictions["ss_hot"].ugf_mhz * CLOAD * 1e12 / (found.supply / 1000)
    lines = [
        f"- Worst gain {gain:.1f} dB ({corner}), worst UGF {ugf:.0f} MHz ({ugf_corner}), "
        f"worst phase margin {pm:.0f} degrees ({pm_corner}).",
        f"- Supply current at {VDD_SUPPLY_ROW:g} V, tt, 27 C: {found.supply:.0f} uA "
        f"(limit {bounds['supply_ua']:g} uA). With the tail ratio doubled: {found.doubled_tail:.0f} uA.",
        f"- Worst-corner gain with both cascode lengths halved: {found.halved_gain[1]:.1f} dB "
        f"({found.halved_gain[0]}).",
        f"- Current efficiency UGF x C_L / I_total at ss_hot: {efficiency:.0f} MHz pF/mA.",
        "- Headroom at ss -40 C: " + ", ".join(f"{name} {value * 1000:+.0f} mV"
                                              for name, value in found.headroom.items()) + ".",
    ]
    network = found.sensor
    target = GAIN_BUDGET_DB[found.candidate.name] + GAIN_TOLERANCE_DB
    verdict = "keeps" if sensor_meets(found.candidate, network) else "misses"
    lines.append(f"- Sensor: {network.legs} legs of {SENSE_LEG:g} um, {network.length:g} um or "
                 f"{network.megaohms:.2f} MOhm per resistor at tt, with {network.bridge_side:g} um bridges. The "
                 f"worst-corner gain with its load, {network.worst_gain[1]:.1f} dB ({network.worst_gain[0]}), "
                 f"{verdict} the budget of {GAIN_BUDGET_DB[found.candidate.name]:g} dB plus {GAIN_TOLERANCE_DB:g} "
                 f"dB ({target:g} dB).")
    if found.halved_note:
        lines.append(f"- Note: {found.halved_note}.")
    return lines


def budget_lines(found):
    budget = found.candidate.budget
    return [
        "| Branch | Current (uA) |", "|---|---|",
        f"| tail | {budget.tail:g} |", f"| cascode branch, each side | {budget.branch:g} |",
        f"| top source, each side | {budget.top:g} (CMFB share {budget.share:g}) |",
        f"| CMFB sense tails | {2 * budget.sense_tail:g} |",
        f"| boosters | {2 * budget.booster_top:g} |",
        f"| bias and IBIAS | {3 * budget.bias_branch + budget.ibias:g} |",
    ]


def report(studies, chosen_name, bounds):
    lines = ["# OTA sizing report", "",
             "Written by `python -m rombic.sizing.ota` from the gm/Id tables of `make lut`; every figure here is "
             "a prediction of that run. The OTA netlist and its sign-off figures are in `doc/design.md`.", ""]
    for name, found in studies.items():
        lines += [f"## The {name} candidate", ""]
        lines += budget_lines(found) + [""]
        lines += table_lines(found) + [""]
        lines += summary_lines(found, bounds) + [""]
    plain = studies["plain"].predictions
    reasons = ", ".join(f"{corner} {plain[corner].gain_db:.1f} dB, {plain[corner].ugf_mhz:.0f} MHz, "
                        f"{plain[corner].phase_margin_deg:.0f} degrees" for corner in PLAIN_CORNERS)
    lines += ["## Choice", "",
              f"The {chosen_name} candidate is built. The plain one predicts {reasons}, against "
              f"{bounds['gain_db']:g} dB, {bounds['ugf_mhz']:g} MHz and {PLAIN_PHASE_MARGIN:g} degrees. "
              f"Both candidates are predicted with the {SENSOR} CMFB sensor, which the CMFB study in `doc/design.md` "
              f"chose."]
    lines += ["", "## Wiring budget", "",
              "The layout may add this much wiring capacitance to each net. `make wiring-budget` hangs it on the "
              "schematic and runs the `ac` bench where the phase margin is least (`doc/design.md`). Each booster "
              f"output also carries a {BOOSTER_COMPENSATION_SIDE:g} x {BOOSTER_COMPENSATION_SIDE:g} um MIM capacitor "
              "to VDD, which these predictions leave out.", "",
              "| Net | Wiring (fF) |", "|---|---|"]
    lines += [f"| {net} | {value:g} |" for net, value in wiring(studies[chosen_name].candidate).items()]
    return "\n".join(lines) + "\n"


def run(folder=LUT, specification=SPECIFICATION):
    tables = Tables(folder)
    names = [corner.name for corner in corners(specification)]
    bounds = limits(specification)
    studies = {candidate.name: study(candidate, tables, names) for candidate in CANDIDATES}
    chosen = choose(studies, bounds)
    if not sensor_meets(studies[chosen].candidate, studies[chosen].sensor):
        network = studies[chosen].sensor
        raise SizingError(f"no sensor between {SENSE_OHMS_RANGE[0] / 1e6:g} and {SENSE_OHMS_RANGE[1] / 1e6:g} MOhm "
                          f"keeps the {chosen} candidate's gain budget: {network.worst_gain[1]:.1f} dB at "
                          f"{network.megaohms:.2f} MOhm")
    return studies, chosen, bounds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lut", default=str(LUT))
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--report", default=str(REPORT))
    options = parser.parse_args(argv)
    try:
        studies, chosen, bounds = run(options.lut)
    except (TableError, OutOfTable, SizingError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    text = report(studies, chosen, bounds)
    print(text)
    Path(options.sizing).parent.mkdir(parents=True, exist_ok=True)
    Path(options.sizing).write_text(sizing_toml(studies[chosen]))
    Path(options.report).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
