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
PIN_SPREAD = 6000           # between the pins that share the bottom or top edge
STAGGER = 800
# the VSS and VDD straps over the channel between the NMOS and PMOS regions, exactly m1.2 apart
STRAP_GAP = R.M1_SPACE

# supply straps, legs and posts are this wide; legs stand over the sense resistors' columns, and the tail's
# posts keep clear of the bottom pins
SUPPLY = 2000
LEG_INSET = 300
STEP_IN = 100
LEG = 2900                  # the VDD legs, under m3.3cd's 3 um
POST_SPACING = 7000
UPPER_DROP = 3000           # from the share's upper source track down to the strap under it
BRIDGE = 300                # a bar under a track, and its joint into the track's end
BRIDGE_BAR = 600
BRIDGE_DROPS = (0, 700, 1200)
CORRIDOR_SHIFT = 350        # the corridor VSS legs leave room for the inputs beside the pair
# TAIL's risers, this far outside INN's and INP's lines. The pair's upper gate bus, INP's, lies under its
# drain and source straps and the lower one does not, so INN's line takes more of TAIL to balance them.
TAIL_STEPS = (560, 1200)
TAIL_LIFT = 1700            # and the metal3 that joins them, above the tail
INPUT_LIFT = 1000           # INP and INN leave metal3 this far above the tail
PAIR_BODY = ("ndiff", "pdiff", "poly", "nfet", "nfetlvt", "pfet", "pfetlvt")
INNER_SHIFT = 200           # the inner VDD legs keep m2.2 off the top sources' drain risers
TAIL_POSTS = (-27000, -7500, 0, 7500, 27000)

# most sensitive first: the folding nodes, the booster outputs, outputs and CMFB nets, then bias, then
# the supplies, each supply in groups that each join a ring or a rail
ORDER = (
    "FP", "FN", "GCP", "GCN", "OUTP", "OUTN", ("SM", ("cmfb",)), ("SM", ("cmfb.SP", "CP", "CN", "RP", "RN")),
    "CMX", "CMC",
    "TBP", "TBN", "VCN", "VBP", "VCP", "VFR", "VCM",
    ("IBIAS", ("tail", "bias_sinks", "booster_tails", "sink_p", "sink_n")), ("IBIAS", ("IBIAS", "cmfb", "sink_n.GL")),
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
    """A metal2 pin pad at the bottom or top edge. A pad that reaches deeper by 2 * STAGGER opens onto the
    channel STAGGER further in, so that pins beside it get out on metal3 at other heights."""
    if side not in ("bottom", "top"):
        raise compose.ComposeError(f"pin {net}: pins stand on the bottom and top edges, not the {side}")
    along, into = PIN
    into += 2 * STAGGER * deeper
    y1 = y if side == "bottom" else y - into
    return Pad(net, net, "metal2", Rect(grid(x - along // 2), y1, grid(x - along // 2) + along, y1 + into))


def input_line(block):
    """Where INP's line runs up beside the pair, right of the centre line; INN's is its mirror image."""
    return grid(block.placements["pair"].box.x2 + R.M2_SPACE + compose.RISER)


def pins(box, block):
    """OUTP, INN, INP and OUTN along the bottom, each input beside the output that the integrator feeds back
    to it and INN and INP on the pair's corridors; VCM, CMC, CMX and IBIAS along the top."""
    inner = input_line(block)
    return [
        edge_pin("OUTP", -inner - PIN_SPREAD, box.y1, "bottom", 1),
        edge_pin("INN", -inner, box.y1, "bottom"),
        edge_pin("INP", inner, box.y1, "bottom"),
        edge_pin("OUTN", inner + PIN_SPREAD, box.y1, "bottom", 1),
        edge_pin("VCM", -3 * PIN_SPREAD // 2, box.y2, "top"),
        edge_pin("CMC", -PIN_SPREAD // 2, box.y2, "top", 1),
        edge_pin("CMX", PIN_SPREAD // 2, box.y2, "top"),
        edge_pin("IBIAS", 3 * PIN_SPREAD // 2, box.y2, "top"),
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
    wide = [pad.rect for pad in block.pads.values() if pad.layer == "metal2" and pad.rect.width >= SUPPLY]
    for x in range(side.x1 + POST_PITCH // 2, side.x2 - POST_PITCH // 2, POST_PITCH):
        if any(abs(x - spot) < POST_CLEAR for spot in avoid):
            continue
        # a post beside a supply post or leg would close a hole under m2.7 between them
        if any(rect.x1 - POST_CLEAR < x < rect.x2 + POST_CLEAR for rect in wide):
            continue
        shapes = compose.lift(x, y) + compose.riser(x, y, rail_y, "via1")
        if compose.clear(block, shapes, rail.net):
            for layer, rect in shapes:
                block.paint(layer, rect, rail.net)
            drawn += 1
    if not drawn:
        raise compose.ComposeError(f"no post joins {rail.name}'s rail to its ring")
    return drawn


def track_vias(block, strap, track, net):
    """A row of via2 along a cell's metal2 source track where a strap covers it."""
    area = Rect(max(strap.x1, track.x1) + compose.VIA_PATCH, track.y1,
                min(strap.x2, track.x2) - compose.VIA_PATCH, track.y2)
    return compose.draw_vias(block, "via2", area, net)


def overlap_vias(block, layer, first, second, net):
    """A via array over the overlap of two supply shapes."""
    area = Rect(max(first.x1, second.x1), max(first.y1, second.y1), min(first.x2, second.x2),
                min(first.y2, second.y2))
    return compose.draw_vias(block, layer, area.grow(-compose.VIA_PATCH), net)


def supply_pad(block, name, net, layer, rect):
    pad = Pad(name, net, layer, rect)
    if not compose.clear(block, [(layer, rect)], net):
        raise compose.ComposeError(f"the supply's {name} at {rect} runs into "
                                   f"{compose.blocking(block, layer, rect, net)}")
    compose.draw_pads(block, [pad])
    return rect


def post(block, name, rail, track, x):
    """A metal2 post from the rail up to a cell's source track, joined to the rail by a via2 array."""
    rect = supply_pad(block, name, rail.net, "metal2", Rect(x - SUPPLY // 2, rail.rect.y1, x + SUPPLY // 2, track.y2))
    overlap_vias(block, "via2", rect, rail.rect, rail.net)
    return rect


def source(block, name):
    return block.placements[name].pin("S")[1]


def stub_into(block, name, leg, placement, pin, sense):
    """A metal3 stub SUPPLY high from a leg to the edge of a tile, and a neck of the pin's own height from
    there into the tile's supply pin, which the tile's other metal3 closes in."""
    centre = compose.middle(pin.y1, pin.y2)
    edge = placement.box.x1 - R.M3_SPACE if sense < 0 else placement.box.x2 + R.M3_SPACE
    stub = supply_pad(block, f"{name} stub", "VSS", "metal3",
                      Rect(min(leg.x1, edge), centre - SUPPLY // 2, max(leg.x2, edge), centre + SUPPLY // 2))
    supply_pad(block, f"{name} neck", "VSS", "metal3", Rect(min(edge, pin.x1), pin.y1, max(edge, pin.x2), pin.y2))
    overlap_vias(block, "via2", leg, stub, "VSS")


def band1_posts(block, rail):
    """VSS posts from the bottom rail to the tail's, the bias sinks' and VCN's source tracks."""
    tail = source(block, "tail")
    for index, x in enumerate(TAIL_POSTS):
        post(block, f"VSS post tail {index + 1}", rail, tail, x)
    # the bias sinks' post keeps to the right of their lower gate bus, which leaves downwards
    sinks = source(block, "bias_sinks")
    post(block, "VSS post bias_sinks", rail, sinks, sinks.x2 - SUPPLY // 2)
    post(block, "VSS post vcn", rail, source(block, "vcn"), middle_x(source(block, "vcn")))


def sink_strap(block, rail):
    """A VSS strap over both sinks' source tracks, posted down to the rail at both ends of the block and in
    the gaps of band 1."""
    # the strap keeps m3.2 off the booster tails' drain tracks, which leave on metal3
    tracks = [source(block, name) for name in ("sink_p", "sink_n")]
    tails = block.placements["booster_tails"].box
    top = max(track.y2 for track in tracks) + compose.VIA_PATCH
    y1 = grid(max(grid(top + R.GRID) - SUPPLY, tails.y2 + R.M3_SPACE + R.GRID))
    strap = supply_pad(block, "VSS strap 2", "VSS", "metal3", Rect(tracks[0].x1, y1, tracks[1].x2, y1 + SUPPLY))
    for side, track in zip("PN", tracks):
        track_vias(block, strap, track, "VSS")
        x = track.x1 + SUPPLY // 2 + STEP_IN if side == "P" else track.x2 - SUPPLY // 2 - STEP_IN
        overlap_vias(block, "via2", post(block, f"VSS post sink {side}", rail, track, grid(x)), strap, "VSS")
    for side, sense in (("P", -1), ("N", 1)):
        left = block.placements["bias_sinks" if sense < 0 else "tail"].box.x2
        right = block.placements["tail" if sense < 0 else "vcn"].box.x1
        gap = Rect(grid((left + right) // 2) - SUPPLY // 2, rail.rect.y1, grid((left + right) // 2) + SUPPLY // 2,
                   source(block, "sink_" + side.lower()).y2)
        supply_pad(block, f"VSS post gap {side}", "VSS", "metal2", gap)
        overlap_vias(block, "via2", gap, rail.rect, "VSS")
        overlap_vias(block, "via2", gap, strap, "VSS")
    return strap


def corridor_legs(block, strap):
    """A VSS leg up each corridor from the sinks' strap to a stub into the CMFB tile's VSS."""
    cmfb = block.placements["cmfb"]
    pin = cmfb.pin("VSS")[1]
    top = compose.middle(pin.y1, pin.y2) + SUPPLY // 2
    middle = (block.placements["pair"].box.x2 + block.placements["sink_n"].box.x1) // 2 + CORRIDOR_SHIFT
    for side, sense in (("P", -1), ("N", 1)):
        x = grid(sense * middle)
        leg = supply_pad(block, f"VSS corridor {side}", "VSS", "metal2",
                         Rect(x - SUPPLY // 2, strap.y1, x + SUPPLY // 2, top))
        overlap_vias(block, "via2", leg, strap, "VSS")
        stub_into(block, f"VSS cmfb {side}", leg, cmfb, pin, sense)


def resistor_legs(block, rail):
    """A VSS leg beside each sense resistor from the rail up to the channel under band 4, with a stub into
    the booster tile's VSS and a pad at its top for band 4's routes."""
    channel = block.placements["cmfb"].box.y1 - WELL - CHANNEL // 2
    for side, sense in (("P", -1), ("N", 1)):
        resistor = block.placements["R" + side].box
        x = resistor.x2 - LEG_INSET if sense < 0 else resistor.x1 + LEG_INSET - SUPPLY
        leg = supply_pad(block, f"VSS leg {side}", "VSS", "metal2",
                         Rect(x, rail.rect.y1, x + SUPPLY, channel + SUPPLY // 2))
        overlap_vias(block, "via2", leg, rail.rect, "VSS")
        supply_pad(block, f"VSS leg {side} top", "VSS", "metal2",
                   Rect(x, channel - SUPPLY // 2, x + SUPPLY, channel + SUPPLY // 2))
        booster = block.placements["booster_" + side.lower()]
        stub_into(block, f"VSS booster {side}", leg, booster, booster.pin("VSS")[1], sense)


def nmos_supply(block):
    """VSS, from the bottom rail: band 1 posted, the sinks strapped, the corridors and resistor sides legged."""
    rail = block.pads["VSS"]
    band1_posts(block, rail)
    strap = sink_strap(block, rail)
    corridor_legs(block, strap)
    resistor_legs(block, rail)


def band_posts(block, name, track, strap, net):
    """Metal2 posts from a cell's source track down to a strap under it, spread along the track, each
    joined to the strap by a via2 array; at least two."""
    count = max(2, track.width // POST_SPACING)
    pitch = (track.width - SUPPLY) // count
    drawn = 0
    for index in range(count + 1):
        x = grid(track.x1 + SUPPLY // 2 + index * pitch)
        rect = Rect(x - SUPPLY // 2, strap.y1, x + SUPPLY // 2, track.y2)
        if compose.clear(block, [("metal2", rect)], net):
            compose.draw_pads(block, [Pad(f"{net} post {name} {index + 1}", net, "metal2", rect)])
            overlap_vias(block, "via2", rect, strap, net)
            drawn += 1
    if drawn < 2:
        raise compose.ComposeError(f"only {drawn} posts join {name}'s source track to the {net} strap")
    return drawn


def pmos_supply(block):
    """VDD: a metal3 leg over each sense resistor from the top rail down to a strap through the booster
    tile's VDD, which steps down beside the top source to a strap under the band 3 source tracks, posted up
    to them; two metal2 legs between the bias cells from the rail down through the top sources' tracks to
    that strap; and a strap under the share's upper row, posted up to its source track."""
    rail = block.pads["VDD"]
    tracks = {name: source(block, name) for name in ("top_p", "share", "top_n")}
    y2 = grid(tracks["share"].y1 - R.M3_SPACE)
    middle = Rect(0, y2 - SUPPLY, 0, y2)
    for side, sense in (("P", -1), ("N", 1)):
        booster = block.placements["booster_" + side.lower()].box
        top = block.placements["top_" + side.lower()].box
        pin = block.placements["booster_" + side.lower()].pin("VDD")[1]
        resistor = block.placements["R" + side].box
        x = resistor.x1 + LEG_INSET if sense < 0 else resistor.x2 - LEG_INSET - LEG
        leg = Rect(x, pin.y2 - SUPPLY, x + LEG, rail.rect.y2)
        step = compose.middle(booster.x2, top.x1) if sense < 0 else compose.middle(top.x2, booster.x1)
        step = Rect(step - SUPPLY // 2, middle.y1, step + SUPPLY // 2, pin.y2)
        across = Rect(min(leg.x1, step.x1), pin.y2 - SUPPLY, max(leg.x2, step.x2), pin.y2)
        for name, rect in (("leg", leg), ("strap", across), ("step", step)):
            supply_pad(block, f"VDD {name} {side}", "VDD", "metal3", rect)
        middle = Rect(min(middle.x1, step.x1), middle.y1, max(middle.x2, step.x2), middle.y2)
    strap = supply_pad(block, "VDD strap 3", "VDD", "metal3", middle)
    for name, track in tracks.items():
        band_posts(block, name, track, strap, "VDD")

    share = block.placements["share"]
    upper = share.moved(share.cell.rows[1].tracks["S"])
    compose.claim(block, "metal2", upper, "VDD")
    y2 = grid(upper.y1 - UPPER_DROP)
    upper_strap = Rect(0, y2 - SUPPLY, 0, y2)
    for side, sense in (("P", -1), ("N", 1)):
        centre = grid(sense * (-(block.placements["bias_p"].box.x2 + block.placements["vcp"].box.x1) // 2 - INNER_SHIFT))
        leg = supply_pad(block, f"VDD inner leg {side}", "VDD", "metal2",
                         Rect(centre - SUPPLY // 2, strap.y1, centre + SUPPLY // 2, rail.rect.y2))
        overlap_vias(block, "via2", leg, rail.rect, "VDD")
        overlap_vias(block, "via2", leg, strap, "VDD")
        upper_strap = upper_strap.union(Rect(leg.x1, upper_strap.y1, leg.x2, upper_strap.y2))
    upper_strap = supply_pad(block, "VDD strap 3 upper", "VDD", "metal3", upper_strap)
    for side in "PN":
        leg = block.pads[f"VDD inner leg {side}"].rect
        overlap_vias(block, "via2", leg, upper_strap, "VDD")
        for ring_side in block.rings["bias"].metal:
            if compose.overlap(leg, ring_side) and ring_side.width > ring_side.height:
                overlap_vias(block, "via1", leg, ring_side.grow(0, compose.VIA_PATCH), "VDD")
    band_posts(block, "share upper", upper, upper_strap, "VDD")


def bridge(block, name, net, leg, track, drops=None, far=False):
    """Metal2 from a supply leg to the near end of a cell's track: at the track's own height where that is
    clear, or as a wider bar under the track with a joint up into its end."""
    right = track.x1 >= leg.x2
    x1, x2 = (leg.x2 - R.M2_WIDTH, track.x1 + BRIDGE) if right else (track.x2 - BRIDGE, leg.x1 + R.M2_WIDTH)
    joint = (track.x1, track.x1 + BRIDGE) if right else (track.x2 - BRIDGE, track.x2)
    if far:
        x1, x2 = (x1, track.x2) if right else (track.x1, x2)
        joint = (track.x2 - BRIDGE, track.x2) if right else (track.x1, track.x1 + BRIDGE)
    for drop in drops or BRIDGE_DROPS:
        if not drop:
            shapes = [Rect(x1, track.y1, x2, track.y2)]
        else:
            top = track.y2 - drop
            shapes = [Rect(x1, top - BRIDGE_BAR, x2, top), Rect(joint[0], top - BRIDGE_BAR, joint[1], track.y2)]
        if compose.clear(block, [("metal2", rect) for rect in shapes], net):
            for index, rect in enumerate(shapes):
                compose.draw_pads(block, [Pad(f"{name} {index + 1}", net, "metal2", rect)])
            return shapes
    raise compose.ComposeError(f"no metal2 bridge reaches {name}'s track at {track}")


def tile_track(block, cells, tile, cell, port, net):
    """A port of one of a composed tile's cells, where the tile places it, in the block, put on the net
    that the tile joins it to."""
    placement = block.placements[tile]
    found = [instance for instance in placement.cell.cell.instances if instance.cell.name == cell]
    if len(found) != 1:
        raise compose.ComposeError(f"{tile} places {len(found)} cells {cell}, not one")
    inner = compose.Placement(cell, cells[cell], found[0].origin, found[0].orientation)
    rect = placement.moved(inner.pin(port)[1])
    compose.claim(block, "metal2", rect, net)
    return rect


def rail_posts(block, name, rail, track, count):
    """Metal2 posts from the rail straight onto a cell's track, each SUPPLY wide, at the first clear places
    from the track's middle outwards, joined to the rail by via2 arrays."""
    middle = middle_x(track)
    places = sorted(range(track.x1 + SUPPLY // 2, track.x2 - SUPPLY // 2 + 1, compose.STEP), key=lambda x: abs(x - middle))
    drawn = []
    for x in places:
        rect = Rect(x - SUPPLY // 2, track.y1, x + SUPPLY // 2, rail.rect.y2)
        if any(compose.overlap(rect.grow(R.M2_SPACE), other) for other in drawn):
            continue
        if compose.clear(block, [("metal2", rect)], rail.net):
            compose.draw_pads(block, [Pad(f"{name} {len(drawn) + 1}", rail.net, "metal2", rect)])
            overlap_vias(block, "via2", rect, rail.rect, rail.net)
            drawn.append(rect)
            if len(drawn) == count:
                return drawn
    raise compose.ComposeError(f"only {len(drawn)} of {count} posts reach {name}'s track from the rail")


def band4_supply(block, cells):
    """The CMFB tile's load posted down from the VDD rail, and its tails bridged on metal2 to the corridor
    VSS leg on the N side. The bias cells' routes leave on the P side, between them and the tile."""
    rail_posts(block, "VDD post cmfb", rail=block.pads["VDD"], count=2,
               track=tile_track(block, cells, "cmfb", "ota_sense_load", "S", "VDD"))
    bridge(block, "VSS bridge cmfb", "VSS", block.pads["VSS corridor N"].rect,
           tile_track(block, cells, "cmfb", "ota_sense_tails", "S", "VSS"))
    vcp = block.placements["vcp"]
    track = source(block, "vcp")
    bridge(block, "VDD bridge vcp", "VDD", block.pads["VDD inner leg P"].rect, track,
           drops=(track.y2 - vcp.box.y1 + R.M2_SPACE + BRIDGE_BAR // 2,), far=True)


def middle_x(rect):
    return compose.middle(rect.x1, rect.x2)


def inputs(block):
    """INP and INN from their pins straight up beside the pair, as mirror images: metal3 over the tail, then
    metal2 up to the height of the higher gate pad, with a metal2 jog into each pad at its own height."""
    pair = block.placements["pair"]
    pads = {net: pair.pin(port)[1] for port, net in pair.nets.items() if net in ("INP", "INN")}
    top = max(compose.middle(pad.y1, pad.y2) for pad in pads.values())
    lift = block.placements["tail"].box.y2 + INPUT_LIFT
    for net, pad in pads.items():
        x = input_line(block) * (1 if pad.x1 > 0 else -1)
        pin = block.pads[net].rect
        if not pin.x1 < x < pin.x2:
            raise compose.ComposeError(f"{net}'s pin at {pin} is not under its line at x = {x}")
        low = pin.y2 - compose.RISER_END - compose.RISER // 2 - R.GRID
        level = compose.middle(pad.y1, pad.y2)
        reach = compose.RISER // 2 + compose.RISER_END
        shapes = [
            ("via2", compose.square(x, low, R.VIA2_DRAWN)),
            ("metal3", Rect(x - compose.RUN // 2, low - compose.RUN // 2, x + compose.RUN // 2, lift + compose.RUN // 2)),
            ("via2", compose.square(x, lift, R.VIA2_DRAWN)),
            ("metal2", Rect(x - compose.RISER // 2, lift - reach, x + compose.RISER // 2, top + reach)),
            ("metal2", Rect(min(x, compose.middle(pad.x1, pad.x2)) - reach, level - compose.RISER // 2,
                            max(x, compose.middle(pad.x1, pad.x2)) + reach, level + compose.RISER // 2)),
        ] + compose.lift(compose.middle(pad.x1, pad.x2), level)
        if not compose.clear(block, shapes, net):
            found = [compose.blocking(block, layer, rect, net) for layer, rect in shapes]
            raise compose.ComposeError(f"{net}'s line is blocked: {[each for each in found if each]}")
        for layer, rect in shapes:
            block.paint(layer, rect, net)


def tail_route(block):
    """TAIL from each end of the pair's source track down the corridors just outside the input lines: the
    P side's runs on to the tail's output track, and the N side's joins it on metal3 above the tail, where
    the IBIAS track keeps it off the output track."""
    source = block.placements["pair"].pin("S")[1]
    output = block.placements["tail"].pin("OUT")[1]
    level = block.placements["tail"].box.y2 + TAIL_LIFT
    reach = compose.RISER // 2 + compose.RISER_END
    x, left = input_line(block) + TAIL_STEPS[1], -input_line(block) - TAIL_STEPS[0]
    shapes = [
        ("metal2", Rect(left - compose.RISER // 2, output.y1, left + compose.RISER // 2, source.y2)),
        ("metal2", Rect(left - compose.RISER // 2, source.y1, source.x1 + R.M2_WIDTH, source.y2)),
        ("metal2", Rect(source.x2 - R.M2_WIDTH, source.y1, x + compose.RISER // 2, source.y2)),
        ("metal2", Rect(x - compose.RISER // 2, level - reach, x + compose.RISER // 2, source.y2)),
        ("via2", compose.square(x, level, R.VIA2_DRAWN)),
        ("via2", compose.square(left, level, R.VIA2_DRAWN)),
        ("metal3", Rect(left - reach, level - compose.RUN // 2, x + reach, level + compose.RUN // 2)),
    ]
    if not compose.clear(block, shapes, "TAIL"):
        found = [compose.blocking(block, layer, rect, "TAIL") for layer, rect in shapes]
        raise compose.ComposeError(f"TAIL's risers are blocked: {[each for each in found if each]}")
    for layer, rect in shapes:
        block.paint(layer, rect, "TAIL")


def keep_off_pair(block):
    """No route of any net may cross the input pair's diffusion and gates on metal2 or metal3."""
    pair = block.placements["pair"]
    found = [pair.moved(rect) for layer, rect in compose.flat_shapes(pair.cell.cell) if layer in PAIR_BODY]
    body = found[0]
    for rect in found[1:]:
        body = body.union(rect)
    for layer in ("metal2", "metal3"):
        block.shapes.append((layer, body, "pair body"))
    return body


def supplies(block):
    """The supply pins that no strap or post reaches, in groups near their own ring, strap or rail, after
    every signal: the cells' body taps, the rings, band 4 and the resistors' rings."""
    return (
        ("VSS", ("nmos", "bias_sinks.VSS", "tail.VSS", "vcn.VSS")),
        ("VSS", ("nmos", "booster_tails")),
        ("VSS", ("nmos", "pair.VSS", "sink_p.VSS", "sink_n.VSS")),
        ("VSS", ("VSS leg P top", "RP")),
        ("VSS", ("VSS leg N top", "RN")),
        ("VSS", ("VSS leg P top", "VSS leg N top", "cmfb", "CGP", "CGN", "CP", "CN")),
        ("VDD", ("pmos", "top_p.VDD", "share.VDD", "top_n.VDD", "VDD strap 3")),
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
    nmos_supply(block)
    pmos_supply(block)
    band4_supply(block, cells)
    keep_off_pair(block)
    inputs(block)
    tail_route(block)
    spots = [pad.rect.center[0] for pad in edge[2:]]
    join_rail(block, block.rings["nmos"].metal[0], block.pads["VSS"], spots)
    compose.route(block, ORDER + supplies(block), rings)
    compose.double_vias(block, ("VDD", "VSS"))
    compose.label_pins(block, PORTS)
    return block, placed


def primitive(block):
    """The composed OTA as a primitive: its cell, the composer's netlist of its placements, and its pins."""
    placed = list(block.placements.values())
    return Primitive(block.cell, compose.subcircuit("ota", PORTS, placed), [], list(PORTS), dict(block.pins))
