"""The OTA's floorplan: placements about the centre line x = 0, wells and rings, rails, pins and routing order."""

from rombic import compose
from rombic import rules as R
from rombic.primitives.base import Primitive
from rombic.blocks.tiles import at, height, width
from rombic.compose import Pad, Region
from rombic.ring import ring_width
from rombic.tcl import Rect

PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "CMC", "CMX")

# between cells of one band, beside the centre column where risers pass between the bands, between bands
# of one region, and between regions for the trunks
GAP = 3000
CORRIDOR = 6000
RESISTOR_GAP = 2000         # from each resistor's ring to the tiles and cells beside it, which hold their own
BAND = 4000
CHANNEL = 4000
# a ring's reach past the cells it closes, and an n-tap ring's well past that
RING = R.RING_CLEARANCE + ring_width(1)
WELL = RING + R.NWELL_TAP_ENCLOSURE

RAIL = 2000                 # metal3 supply rails, at least 2 um wide, at the bottom and top edges
POST_PITCH = 5000           # metal2 posts from a ring's outer side to its rail
POST_CLEAR = 2000           # no post this close to a pin pad's centre
# a pin pad at an edge, along it and into the block: on the bottom and top it reaches past the rail, so
# that a via2 at its middle opens onto the channel inside the rail
PIN = (600, 2 * RAIL + 1000)
SIDE_PIN = (1000, 1000)     # on the left and right edges, on metal3
PIN_SPREAD = 6000           # between the pins that share the bottom or top edge
STAGGER = 800
# the VSS and VDD straps over the channel between the NMOS and PMOS regions, exactly m1.2 apart
STRAP_GAP = R.M1_SPACE

# most sensitive first: the folding nodes, the booster outputs, outputs and CMFB nets, then bias, then
# the supplies, each supply in groups that each join a ring or a rail
ORDER = (
    "FP", "FN", "GCP", "GCN", "OUTP", "OUTN", ("SM", ("cmfb",)), ("SM", ("cmfb.SP", "CP", "CN", "RP", "RN")),
    "CMX", "CMC",
    "INP", "INN", "TAIL", "TBP", "TBN", "VBP", "VCP", "VFR", "VCN", "VCM", "IBIAS",
)


def nets(**found):
    return found


def grid(value):
    return value // R.GRID * R.GRID


def mirrored(name, cell, x, y, found):
    """The N half's copy of a P half cell whose box starts at x: turned h and placed about the centre."""
    return at(name, cell, -x - width(cell), y, found, "h")


def centred(name, cell, y, found, orientation="0"):
    return at(name, cell, -grid(width(cell) // 2), y, found, orientation)


def heights(cells):
    """The bottom of each band, from band 1 at y = 0."""
    band1 = 0
    band2 = band1 + max(height(cells[name]) for name in ("ota_bias_sinks", "ota_tail", "ota_vcn")) + BAND
    centre = height(cells["ota_booster_tails"]) + GAP + height(cells["ota_pair"])
    nmos_top = band2 + max(height(cells["ota_sink"]), centre) + RING
    band3 = nmos_top + CHANNEL + WELL
    band3_top = band3 + max(height(cells["ota_top"]), height(cells["ota_share"]), height(cells["ota_booster"]))
    band4 = band3_top + WELL + CHANNEL + WELL
    return band1, band2, band3, band4


def tail_band(cells, y):
    """Band 1: the tail on the centre line, the bias sinks left of it and the VCN stack right of it."""
    tail = centred("tail", cells["ota_tail"], y, nets(IN="IBIAS", OUT="TAIL", S="VSS", VSS="VSS"))
    sinks = cells["ota_bias_sinks"]
    return [
        tail,
        at("bias_sinks", sinks, tail.box.x1 - GAP - width(sinks), y,
           nets(DA="VBP", DB="VCP", GA="IBIAS", GB="IBIAS", S="VSS", VSS="VSS")),
        at("vcn", cells["ota_vcn"], tail.box.x2 + GAP, y,
           nets(D="VCN", GU="VCN", MID="VCNM", GL="VCN", S="VSS", VSS="VSS")),
    ]


def input_band(cells, y):
    """Band 2: the input pair on the centre line above the booster tails, between the two sinks."""
    tails = centred("booster_tails", cells["ota_booster_tails"], y,
                    nets(DA="TBP", DB="TBN", GA="IBIAS", GB="IBIAS", S="VSS", VSS="VSS"))
    pair = centred("pair", cells["ota_pair"], tails.box.y2 + GAP,
                   nets(DA="FN", DB="FP", GA="INP", GB="INN", S="TAIL", VSS="VSS"))
    sink = cells["ota_sink"]
    x = min(pair.box.x1, tails.box.x1) - CORRIDOR - width(sink)
    return [
        tails,
        pair,
        at("sink_p", sink, x, y, nets(D="OUTP", GU="VCN", MID="XP", GL="IBIAS", S="VSS", VSS="VSS")),
        mirrored("sink_n", sink, x, y, nets(D="OUTN", GU="VCN", MID="XN", GL="IBIAS", S="VSS", VSS="VSS")),
    ]


def source_band(cells, y):
    """Band 3: the share on the centre line, a top source each side, each booster tile beside its source."""
    share = centred("share", cells["ota_share"], y, nets(DA="FP", DB="FN", GA="CMX", GB="CMX", S="VDD", VDD="VDD"))
    top, booster = cells["ota_top"], cells["ota_booster"]
    x_top = share.box.x1 - CORRIDOR - width(top)
    x_booster = x_top - WELL - CHANNEL - width(booster)
    return [
        share,
        at("top_p", top, x_top, y, nets(D="OUTP", GU="GCP", MID="FP", GL="VBP", S="VDD", VDD="VDD")),
        mirrored("top_n", top, x_top, y, nets(D="OUTN", GU="GCN", MID="FN", GL="VBP", S="VDD", VDD="VDD")),
        at("booster_p", booster, x_booster, y,
           nets(GC="GCP", F="FP", VFR="VFR", T="TBP", VCP="VCP", VBP="VBP", VDD="VDD", VSS="VSS")),
        mirrored("booster_n", booster, x_booster, y,
                 nets(GC="GCN", F="FN", VFR="VFR", T="TBN", VCP="VCP", VBP="VBP", VDD="VDD", VSS="VSS")),
    ]


def top_band(cells, y):
    """Band 4: the CMFB tile on the centre line, the PMOS bias cells left of it, a booster capacitor and a
    sensor bridge at each side."""
    cmfb = centred("cmfb", cells["ota_cmfb"], y, nets(SP="SM", SN="SM", VCM="VCM", CMC="CMC", IBIAS="IBIAS",
                                                      VDD="VDD", VSS="VSS"))
    vcp, bias = cells["ota_vcp"], cells["ota_bias_p"]
    x_vcp = cmfb.box.x1 - GAP - WELL - width(vcp)
    x_bias = x_vcp - GAP - width(bias)
    cap, bridge = cells["ota_booster_cap"], cells["ota_sense_bridge"]
    x_cap = x_bias - WELL - GAP - width(cap)
    x_bridge = x_cap - GAP - width(bridge)
    return [
        cmfb,
        at("vcp", vcp, x_vcp, y, nets(D="VCP", GU="VCP", MID="VFR", GL="VCP", S="VDD", VDD="VDD")),
        at("bias_p", bias, x_bias, y, nets(IN="VBP", OUT="VCN", S="VDD", VDD="VDD")),
        at("CGP", cap, x_cap, y, nets(TA="GCP", BA="VDD", VSS="VSS")),
        mirrored("CGN", cap, x_cap, y, nets(TA="GCN", BA="VDD", VSS="VSS")),
        at("CP", bridge, x_bridge, y, nets(TA="OUTP", BA="SM", VSS="VSS")),
        mirrored("CN", bridge, x_bridge, y, nets(TA="OUTN", BA="SM", VSS="VSS")),
    ]


def span(placements):
    """From the p-tap ring's outer bottom to the top of the highest band, with a channel and a rail at each
    end: the block's height."""
    low = min(placement.box.y1 for placement in placements) - RING
    high = max(placement.box.y2 for placement in placements)
    return low - CHANNEL - RAIL, high + CHANNEL + RAIL


def resistors(cells, placements):
    """The sense resistors as a column at each side, centred on the block's height; they may reach under
    the channels and rails, which hold no metal1."""
    resistor = cells["ota_sense_resistor"]
    low, high = span(placements)
    if height(resistor) > high - low:
        raise compose.ComposeError(f"the sense resistor is {height(resistor) / 1000} um tall, more than the "
                                   f"block's {(high - low) / 1000} um")
    x = min(placement.box.x1 for placement in placements) - RESISTOR_GAP - width(resistor)
    y = grid((low + high - height(resistor)) // 2)
    return [
        at("RP", resistor, x, y, nets(A="OUTP", B="SM", VSS="VSS")),
        mirrored("RN", resistor, x, y, nets(A="OUTN", B="SM", VSS="VSS")),
    ]


def placements(cells):
    """Every cell of the OTA netlist, by the netlist's instance name without its X."""
    y = heights(cells)
    found = tail_band(cells, y[0]) + input_band(cells, y[1]) + source_band(cells, y[2]) + top_band(cells, y[3])
    return found + resistors(cells, found)


REGIONS = (
    Region("ptap", ("booster_tails", "bias_sinks", "vcn", "tail", "pair", "sink_p", "sink_n"), "nmos"),
    Region("ntap", ("top_p", "share", "top_n"), "pmos"),
    Region("ntap", ("bias_p", "vcp"), "bias"),
)


def outline(block):
    """The block's box: as wide as its cells, and as high as the bands with a channel and a rail at each
    end."""
    box = block.cell.bbox()
    low, high = span([placement for name, placement in block.placements.items() if name not in ("RP", "RN")])
    return Rect(box.x1, low, box.x2, high)


def rails(box):
    return [
        Pad("VSS", "VSS", "metal3", Rect(box.x1, box.y1, box.x2, box.y1 + RAIL)),
        Pad("VDD", "VDD", "metal3", Rect(box.x1, box.y2 - RAIL, box.x2, box.y2)),
    ]


def edge_pin(net, x, y, side, deeper=0):
    """A pin pad at an edge: metal2 on the bottom and top, metal3 on the left and right. A pad that reaches
    deeper by 2 * STAGGER opens onto the channel STAGGER further in, so that pins beside it get out on
    metal3 at other heights."""
    along, into = PIN
    into += 2 * STAGGER * deeper
    if side in ("bottom", "top"):
        y1 = y if side == "bottom" else y - into
        return Pad(net, net, "metal2", Rect(grid(x - along // 2), y1, grid(x - along // 2) + along, y1 + into))
    along, into = SIDE_PIN
    x1 = x if side == "left" else x - into
    return Pad(net, net, "metal3", Rect(x1, grid(y - along // 2), x1 + into, grid(y - along // 2) + along))


def pins(box, block):
    """OUTP on the left edge and OUTN on the right at the outputs' height, INP and INN either side of the
    axis on the bottom with VCM and IBIAS between them, CMC and CMX side by side at the top centre."""
    out_y = block.placements["sink_p"].box.y2
    return [
        edge_pin("INP", -3 * PIN_SPREAD // 2, box.y1, "bottom"),
        edge_pin("VCM", -PIN_SPREAD // 2, box.y1, "bottom", 1),
        edge_pin("IBIAS", PIN_SPREAD // 2, box.y1, "bottom", 1),
        edge_pin("INN", 3 * PIN_SPREAD // 2, box.y1, "bottom"),
        edge_pin("CMC", -PIN_SPREAD // 2, box.y2, "top", 1),
        edge_pin("CMX", PIN_SPREAD // 2, box.y2, "top"),
        edge_pin("OUTP", box.x1, out_y, "left"),
        edge_pin("OUTN", box.x2, out_y, "right"),
    ]


def straps(block):
    """Metal1 over the channel from the p-tap ring's top side and the n-tap ring's bottom side, m1.2 apart."""
    lower, upper = block.rings["nmos"], block.rings["pmos"]
    x1, x2 = max(lower.outer.x1, upper.outer.x1), min(lower.outer.x2, upper.outer.x2)
    y = grid((lower.outer.y2 + upper.outer.y1 - STRAP_GAP) // 2)
    return [
        Pad("VSS strap", "VSS", "metal1", Rect(x1, lower.outer.y2 - R.M1_WIDTH, x2, y)),
        Pad("VDD strap", "VDD", "metal1", Rect(x1, y + STRAP_GAP, x2, upper.outer.y1 + R.M1_WIDTH)),
    ]


def join_rail(block, side, rail, avoid):
    """Metal2 posts from a ring's side across the channel to the rail, one each POST_PITCH, clear of the
    pin pads; returns how many were drawn."""
    y = compose.middle(side.y1, side.y2)
    rail_y = compose.middle(rail.rect.y1, rail.rect.y2)
    drawn = 0
    for x in range(side.x1 + POST_PITCH // 2, side.x2 - POST_PITCH // 2, POST_PITCH):
        if any(abs(x - spot) < POST_CLEAR for spot in avoid):
            continue
        shapes = compose.lift(x, y) + compose.riser(x, y, rail_y, "via1")
        if compose.clear(block, shapes, rail.net):
            for layer, rect in shapes:
                block.paint(layer, rect, rail.net)
            drawn += 1
    if not drawn:
        raise compose.ComposeError(f"no post joins {rail.name}'s rail to its ring")
    return drawn


def supplies(block):
    """Each supply's pins in groups near their own ring or rail, after every signal."""
    return (
        ("VSS", ("nmos", "bias_sinks", "tail", "vcn")),
        ("VSS", ("nmos", "booster_tails")),
        ("VSS", ("nmos", "pair", "sink_p", "sink_n")),
        ("VSS", ("nmos", "booster_p", "booster_n", "RP", "RN")),
        ("VSS", ("booster_p", "booster_n", "cmfb", "CGP", "CGN", "CP", "CN")),
        ("VDD", ("pmos", "top_p", "share", "top_n", "booster_p", "booster_n")),
        ("VDD", ("VDD", "pmos", "bias", "bias_p", "vcp", "cmfb", "CGP", "CGN")),
    )


def compose_ota(cells):
    """Place, draw wells and rings, rails, straps and pins, route and label the OTA's top cell."""
    placed = placements(cells)
    block = compose.place("ota", placed, careful=True)
    rings = compose.draw_regions(block, REGIONS)
    box = outline(block)
    block.boundary = box
    edge = rails(box) + pins(box, block)
    compose.draw_pads(block, edge + straps(block))
    spots = [pad.rect.center[0] for pad in edge[2:]]
    join_rail(block, block.rings["nmos"].metal[0], block.pads["VSS"], spots)
    join_rail(block, block.rings["bias"].metal[1], block.pads["VDD"], spots)
    compose.route(block, ORDER + supplies(block), rings)
    compose.label_pins(block, PORTS)
    return block, placed


def primitive(block):
    """The composed OTA as a primitive: its cell, the composer's netlist of its placements, and its pins."""
    placed = list(block.placements.values())
    return Primitive(block.cell, compose.subcircuit("ota", PORTS, placed), [], list(PORTS), dict(block.pins))
