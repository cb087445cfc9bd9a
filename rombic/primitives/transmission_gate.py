"""Transmission gate: an nfet row and a pfet row side by side, each in its own guard ring."""

from dataclasses import dataclass

from rombic import rules as R
from rombic.primitives.base import Device, Primitive, check_count, label_ports, nanometres
from rombic.primitives.template import render
from rombic.ring import draw_ring, ring_width
from rombic.row import DUMMY, FLAVOURS, LayoutError, check_parameters, check_tap_reach, draw_row
from rombic.tcl import Cell, Rect


@dataclass(frozen=True)
class GateParameters:
    """One device of each type between A and B. m repeats both devices' units."""

    nfet: Device
    pfet: Device
    m: int = 1
    dummies: int = 1


PARAMETER_SETS = {
    "transmission_gate_1": GateParameters(Device("nfet_01v8", w=2.0, l=0.15, fingers=2),
                                          Device("pfet_01v8", w=4.0, l=0.15, fingers=2)),
    "transmission_gate_2": GateParameters(Device("nfet_01v8", w=4.0, l=0.15, fingers=4),
                                          Device("pfet_01v8", w=5.0, l=0.15, fingers=4), m=2),
    "transmission_gate_3": GateParameters(Device("nfet_01v8_lvt", w=2.5, l=0.15, fingers=4),
                                          Device("pfet_01v8_lvt", w=5.0, l=0.35, fingers=6)),
}

PORTS = ["A", "B", "CK", "CKB", "VDD", "VSS"]
TERMINALS = ("A", "B")
GATES = {"nfet": "CK", "pfet": "CKB"}
RAILS = {"nfet": "VSS", "pfet": "VDD"}
RINGS = {"nfet": "ptap", "pfet": "ntap"}
CONTACTS = 1

# the row engine's letter for the one device of each row, not the net A
UNIT = "A"


def pattern(device, parameters):
    return DUMMY * parameters.dummies + UNIT * (device.fingers * parameters.m) + DUMMY * parameters.dummies


def check(parameters):
    """Every parameter of both rows, before either is drawn."""
    check_count("m", parameters.m)
    check_count("dummies", parameters.dummies, least=0)
    for place in GATES:
        device = getattr(parameters, place)
        check_count(f"{place} fingers", device.fingers)
        if device.flavour not in FLAVOURS:
            raise LayoutError(f"{place} flavour {device.flavour!r} is not one of {sorted(FLAVOURS)}")
        if FLAVOURS[device.flavour].rail != RAILS[place]:
            raise LayoutError(f"{place} flavour {device.flavour!r} is of the other type")
        width = nanometres(f"{place} W", device.w)
        length = nanometres(f"{place} L", device.l)
        try:
            check_parameters(pattern(device, parameters), device.flavour, width, length)
            check_tap_reach(width)
        except LayoutError as error:
            raise LayoutError(f"{place} {error}") from None


def draw_device(cell, place, parameters):
    device = getattr(parameters, place)
    return draw_row(cell, pattern(device, parameters), device.flavour,
                    nanometres(f"{place} W", device.w), nanometres(f"{place} L", device.l),
                    drains={UNIT: "B"}, gates={UNIT: GATES[place]}, source="A", labels=False)


def tie_rail(cell, ring, row):
    """Run the row's tap rail out to the ring's left side on metal1."""
    cell.paint("metal1", Rect(ring.box.x1, row.rail.y1, row.rail.x1, row.rail.y2))


def place_pfet(cell, nfet, nfet_ring, parameters):
    """Draw the pfet row apart and set it right of the p-tap ring, its tracks level with the nfet row's.

    Returns the placed row and the box that its n-tap ring encloses.
    """
    apart = Cell(cell.name)
    pfet = draw_device(apart, "pfet", parameters)
    box = apart.bbox().grow(R.RING_CLEARANCE)

    # the n-tap ring's well keeps difftap.11 from the p-tap ring
    well_x1 = nfet_ring.outer.x2 + R.PTAP_NWELL_SPACE
    dx = well_x1 + R.NWELL_TAP_ENCLOSURE + ring_width(CONTACTS) - box.x1
    dy = nfet.tracks["A"].y1 - pfet.tracks["A"].y1
    cell.place(apart, dx, dy, labels=False)
    return pfet.shift(dx, dy), box.shift(dx, dy)


def join_tracks(cell, nfet, pfet):
    """One metal2 bar per terminal from the nfet row's track to the pfet row's, over both rings."""
    joined = {}
    for net in TERMINALS:
        joined[net] = ("metal2", cell.paint("metal2", nfet.tracks[net].union(pfet.tracks[net])))
    return joined


def build(name, parameters):
    """Cell, netlist text and rows of one transmission gate; nothing is written here."""
    check(parameters)
    cell = Cell(name)

    # place the nfet row and close a p-tap ring around it
    nfet = draw_device(cell, "nfet", parameters)
    nfet_ring = draw_ring(cell, cell.bbox().grow(R.RING_CLEARANCE), RINGS["nfet"], CONTACTS)
    tie_rail(cell, nfet_ring, nfet)

    # place the pfet row to the right and close an n-tap ring in n-well around it
    pfet, box = place_pfet(cell, nfet, nfet_ring, parameters)
    pfet_ring = draw_ring(cell, box, RINGS["pfet"], CONTACTS)
    tie_rail(cell, pfet_ring, pfet)

    # join A to A and B to B
    pins = join_tracks(cell, nfet, pfet)

    # add the pins
    pins.update(CK=nfet.pins["CK"], CKB=pfet.pins["CKB"], VSS=nfet.pins["VSS"], VDD=pfet.pins["VDD"])
    label_ports(cell, pins, PORTS)

    netlist = render("transmission_gate.spice.j2", name=name, nfet=nfet, pfet=pfet, ports=PORTS)
    return Primitive(cell, netlist, [nfet, pfet], list(PORTS), pins)
