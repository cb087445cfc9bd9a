import klayout.db as klayout
import pytest

from rombic import build, compose, primitives, tcl
from rombic import rules as R
from rombic.compose import ComposeError, Placement, Region
from rombic.tcl import Rect

PAIR = "common_centroid_pair_2"
MIRROR = "current_mirror_3"


@pytest.fixture(scope="module")
def cells():
    found = {}
    for name in (PAIR, MIRROR):
        module, parameters = primitives.cells()[name]
        found[name] = module.build(name, parameters)
    return found


def pair_nets(suffix=""):
    return {"DA": f"X{suffix}", "DB": f"Y{suffix}", "GA": "IN", "GB": "IP", "S": "T", "VSS": "VSS"}


def mirror_nets():
    return {"IN": "T", "OUT": "Z", "S": "VSS", "VSS": "VSS"}


def beside(cells, gap, orientation="0"):
    """The pair at the origin and the mirror gap nm right of the pair's box."""
    pair = Placement("pair", cells[PAIR], (0, 0), "0", pair_nets())
    box = Placement("mirror", cells[MIRROR], (0, 0), orientation).box
    x = pair.box.x2 + gap - box.x1
    y = pair.box.y1 - box.y1
    return [pair, Placement("mirror", cells[MIRROR], (x, y), orientation, mirror_nets())]


# refusals

def test_boxes_that_touch_are_placed(cells):
    block = compose.place("touching", beside(cells, 0))
    first, second = block.placements["pair"].box, block.placements["mirror"].box
    assert first.x2 == second.x1


def test_boxes_that_overlap_by_one_grid_step_are_refused_by_name(cells):
    with pytest.raises(ComposeError, match="cells pair and mirror overlap"):
        compose.place("overlapping", beside(cells, -R.GRID))


def test_a_port_that_the_cell_lacks_is_refused(cells):
    placements = beside(cells, 2000)
    wrong = Placement("mirror", cells[MIRROR], placements[1].origin, "0", {**mirror_nets(), "GATE": "Z"})
    with pytest.raises(ComposeError, match=f"mirror: cell {MIRROR} has no port GATE"):
        compose.place("lacking", [placements[0], wrong])


def test_a_port_left_off_every_net_is_refused(cells):
    placements = beside(cells, 2000)
    nets = {port: net for port, net in mirror_nets().items() if port != "OUT"}
    short = Placement("mirror", cells[MIRROR], placements[1].origin, "0", nets)
    with pytest.raises(ComposeError, match="port OUT of current_mirror_3 is on no net"):
        compose.place("open", [placements[0], short])


def test_a_net_on_no_placed_port_is_refused_by_name(cells):
    block = compose.place("netless", beside(cells, 2000))
    with pytest.raises(ComposeError, match="net VCM is not on a port of any placed cell"):
        compose.route(block, ["T", "VCM"])


def test_an_orientation_that_magic_lacks_is_refused(cells):
    pair = Placement("pair", cells[PAIR], (0, 0), "45", pair_nets())
    with pytest.raises(ComposeError, match="orientation '45'"):
        compose.place("turned", [pair])


def test_a_ring_that_runs_into_another_cell_is_refused(cells):
    block = compose.place("ringed", beside(cells, 500))
    with pytest.raises(ComposeError, match="ring around pair runs into mirror"):
        compose.draw_regions(block, [Region("ptap", ("pair",))])


# placement and turns

@pytest.mark.parametrize("orientation, expected", [
    ("0", lambda r: (r.x1, r.y1, r.x2, r.y2)),
    ("90", lambda r: (r.y1, -r.x2, r.y2, -r.x1)),
    ("180", lambda r: (-r.x2, -r.y2, -r.x1, -r.y1)),
    ("270", lambda r: (-r.y2, r.x1, -r.y1, r.x2)),
    ("h", lambda r: (-r.x2, r.y1, -r.x1, r.y2)),
    ("v", lambda r: (r.x1, -r.y2, r.x2, -r.y1)),
])
def test_port_of_a_turned_cell_lands_where_expected(cells, orientation, expected):
    origin = (10000, 20000)
    layer, rect = cells[PAIR].pins["GA"]
    placed = Placement("pair", cells[PAIR], origin, orientation, pair_nets())
    x1, y1, x2, y2 = expected(rect)
    assert placed.pin("GA") == (layer, Rect(x1 + origin[0], y1 + origin[1], x2 + origin[0], y2 + origin[1]))


@pytest.mark.parametrize("orientation", ["90", "180", "h", "v"])
def test_magic_places_a_turned_cell_where_the_composer_expects(cells, tmp_path, orientation):
    """Magic writes the composed GDS; the subcell's port label, read back through its instance, lands on
    the composer's pin."""
    folder = tmp_path / "build"
    build.write(PAIR, cells[PAIR].cell, cells[PAIR].netlist, folder)
    placed = Placement("pair", cells[PAIR], (12000, 7000), orientation, pair_nets())
    block = compose.place("turned_pair", [placed])
    gds = build.write("turned_pair", block.cell, "", folder)

    layout = klayout.Layout()
    layout.read(str(gds))
    found = []
    shapes = layout.cell("turned_pair").begin_shapes_rec(layout.layer(*R.GDS_LABELS["met1"]))
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and shape.text_string == "GA":
            point = shapes.trans() * klayout.Point(shape.text.x, shape.text.y)
            found.append((round(point.x * layout.dbu * 1000), round(point.y * layout.dbu * 1000)))
        shapes.next()
    _, rect = placed.pin("GA")
    assert len(found) == 1
    x, y = found[0]
    assert rect.x1 <= x <= rect.x2 and rect.y1 <= y <= rect.y2


def test_an_origin_off_the_grid_is_refused(cells):
    placed = Placement("pair", cells[PAIR], (12003, 7000), "0", pair_nets())
    with pytest.raises(ComposeError, match=r"pair: origin \(12003, 7000\) is off the 5 nm grid"):
        compose.place("off_grid", [placed])


# routing and labels

def test_two_cells_route_and_label_every_port(cells):
    block = compose.compose("routed", ["IN", "IP", "Z", "VSS"], beside(cells, 3000), [], ["T", "IN", "IP", "Z", "VSS"])
    assert block.ports == ["IN", "IP", "Z", "VSS"]
    assert {label.text for label in block.cell.labels} == {"IN", "IP", "Z", "VSS"}
    assert all(block.pins[net][0] == "metal3" for net in block.ports)
    assert "Xpair X Y IN IP T VSS common_centroid_pair_2" in block.netlist
    assert "Xmirror T Z VSS VSS current_mirror_3" in block.netlist
    assert block.netlist.count(".subckt common_centroid_pair_2 ") == 1


def test_routes_of_two_nets_keep_the_metal_spacing(cells):
    block = compose.place("spaced", beside(cells, 3000))
    compose.route(block, ["T", "Z", "IN"])
    routed = [(layer, rect, net) for layer, rect, net in block.shapes[-200:] if net in ("T", "Z", "IN")]
    for layer, rect, net in routed:
        for other_layer, other, other_net in routed:
            if other_layer == layer and other_net != net:
                assert not compose.overlap(rect.grow(compose.SPACE[layer]), other)


def test_a_net_with_no_clear_way_is_refused_by_name(cells):
    block = compose.place("walled", beside(cells, 3000))
    box = block.cell.bbox().grow(50000)
    for layer in ("metal2", "metal3"):
        block.shapes.append((layer, box, "WALL"))
    with pytest.raises(ComposeError, match="net T: no clear route"):
        compose.route(block, ["T"])


def test_an_unrouted_port_on_two_cell_pins_is_refused(cells):
    block = compose.place("unrouted", beside(cells, 3000))
    with pytest.raises(ComposeError, match="port T is not routed and is on 2 cell pins"):
        compose.label_pins(block, ["T"])


def test_magic_units_refuse_a_length_off_their_grid():
    assert tcl.internal(12005) == 2401
    with pytest.raises(ValueError, match="12003 nm is off"):
        tcl.internal(12003)


# what the whole OTA needed: pads, groups, metal4 pins, vias kept apart, a boundary

def test_a_pad_that_takes_a_used_name_is_refused(cells):
    block = compose.place("padded", beside(cells, 3000))
    pad = compose.Pad("pair", "T", "metal3", Rect(0, -5000, 2000, -4000))
    with pytest.raises(ComposeError, match="pad pair takes a name that is already used"):
        compose.draw_pads(block, [pad])


def test_a_group_takes_only_the_pins_that_it_names(cells):
    block = compose.place("grouped", beside(cells, 3000))
    compose.draw_pads(block, [compose.Pad("T rail", "T", "metal3", Rect(0, -6000, 20000, -4000))])
    everything = [where for where, _ in compose.net_pins(block, "T", {})]
    named = [where for where, _ in compose.net_pins(block, "T", {}, ("pair", "T rail"))]
    one_port = [where for where, _ in compose.net_pins(block, "T", {}, ("mirror.IN",))]
    assert sorted(everything) == ["T rail", "mirror.IN", "pair.S"]
    assert sorted(named) == ["T rail", "pair.S"] and one_port == ["mirror.IN"]


def test_a_port_labelled_on_its_pad_and_not_on_its_trunk(cells):
    block = compose.place("labelled", beside(cells, 3000))
    rail = Rect(-2000, -6000, 30000, -4000)
    compose.draw_pads(block, [compose.Pad("T", "T", "metal3", rail)])
    compose.route(block, [("T", ("pair", "T")), ("T", ("mirror", "T"))])
    compose.label_pins(block, ["T"])
    assert block.pins["T"] == ("metal3", rail)


def test_a_metal4_pin_is_reached_on_the_metal3_under_its_via3():
    module, parameters = primitives.cells()["mim_array_2"]
    cap = module.build("mim_array_2", parameters)
    placement = Placement("cap", cap, (0, 0), "0", {port: port for port in cap.ports})
    layer, pin = placement.pin("BA")
    assert layer == "metal4"
    shapes = compose.pin_shapes(placement, "BA")
    assert shapes and all(found == "metal3" for found, _ in shapes)
    vias = [rect for found, rect in compose.flat_shapes(cap.cell) if found == "via3" and compose.touches(rect, pin)]
    assert all(any(compose.touches(shape, via) for via in vias) for _, shape in shapes)


def test_a_careful_block_keeps_a_via_off_another_of_its_own_net_unless_it_is_the_same(cells):
    block = compose.place("careful", beside(cells, 3000), careful=True)
    via = compose.square(0, -8000, R.VIA2_DRAWN)
    block.paint("via2", via, "T")
    assert compose.clear(block, [("via2", via)], "T")
    assert not compose.clear(block, [("via2", via.shift(R.GRID, 0))], "T")
    assert not compose.clear(block, [("via2", via.shift(R.VIA2_DRAWN + R.VIA2_SPACE - R.GRID, 0))], "Z")
    assert compose.clear(block, [("via2", via.shift(R.VIA2_DRAWN + R.VIA2_SPACE, 0))], "Z")


def test_a_boundary_refuses_a_shape_that_reaches_past_it_by_one_step(cells):
    block = compose.place("bounded", beside(cells, 3000))
    block.boundary = Rect(-50000, -20000, 50000, 20000)
    inside = Rect(49000, 0, 50000, 1000)
    assert compose.clear(block, [("metal3", inside.shift(0, -10000))], "T")
    assert not compose.clear(block, [("metal3", inside.shift(R.GRID, -10000))], "T")


def test_a_short_run_is_lengthened_to_metal3s_least_area():
    _, rect = compose.run(0, 0, 0)
    assert rect.width * rect.height >= R.M3_AREA
    _, long = compose.run(0, 5000, 0)
    assert long.width == 5000 + compose.RUN


def test_an_escape_never_puts_its_riser_just_past_its_stack_pad():
    pin = Rect(0, 0, 2000, 280)
    for sense in (1, -1):
        for _, x, shapes in compose.escape("metal1", pin, 20000, sense):
            pads = [rect for layer, rect in shapes if layer == "metal2" and rect.height < 1000]
            risers = [rect for layer, rect in shapes if layer == "metal2" and rect.height >= 1000]
            for pad in pads:
                for riser in risers:
                    gap = max(riser.x1 - pad.x2, pad.x1 - riser.x2)
                    assert gap <= 0 or gap >= R.M2_SPACE
            if abs(x) > 3000:
                break


def test_shapes_drawn_after_a_take_back_are_binned_before_the_next_look():
    block = compose.Block(tcl.Cell("indexed"), {})
    far, wall = Rect(90000, 0, 91000, 1000), Rect(0, 0, 1000, 1000)
    for offset in range(3):
        block.paint("metal3", far.shift(0, offset * 2000), "A")
    compose.near(block, "metal3", far)
    compose.take_back(block, (1, 1))
    for offset in range(3):
        block.paint("metal3", wall.shift(0, offset * 2000), "B")
    assert not compose.clear(block, [("metal3", wall.shift(0, 2000))], "C")
    assert len(block.cell.shapes) == 4


# supply vias

def careful_block():
    block = compose.Block(tcl.Cell("supply"), {}, jogs=True, cuts=True)
    return block


def route_via(block, layer, x, y, net="VDD"):
    """A routed via on net with its two metals, as a route leaves it."""
    via = block.paint(layer, compose.square(x, y, compose.VIA_SIDE[layer]), net)
    for metal in compose.VIAS[layer]:
        block.paint(metal, via.grow(compose.VIA_PATCH), net)
    return via


def vias(block, layer, net):
    return [rect for found, rect, other in block.shapes if found == layer and other == net]


@pytest.mark.parametrize("layer", ["via1", "via2"])
def test_a_single_supply_via_gets_a_second_one_a_pitch_away(layer):
    block = careful_block()
    first = route_via(block, layer, 0, 0)
    compose.double_vias(block, ("VDD", "VSS"))
    found = vias(block, layer, "VDD")
    assert len(found) == 2
    second = [rect for rect in found if rect != first][0]
    assert max(abs(second.x1 - first.x1), abs(second.y1 - first.y1)) == compose.VIA_PITCH[layer]
    for metal in compose.VIAS[layer]:
        covering = [rect for found_layer, rect, net in block.shapes if found_layer == metal and net == "VDD"]
        assert any(compose.inside(second, rect.grow(0)) for rect in covering), f"no {metal} covers the second via"


def test_a_signal_via_is_left_single():
    block = careful_block()
    route_via(block, "via2", 0, 0, "FP")
    compose.double_vias(block, ("VDD", "VSS"))
    assert len(vias(block, "via2", "FP")) == 1


def test_a_supply_via_boxed_in_by_another_net_is_refused_by_place():
    block = careful_block()
    route_via(block, "via2", 0, 0, "VSS")
    for metal in ("metal2", "metal3"):
        for dx in (-900, 900):
            block.paint(metal, Rect(dx - 150, -3000, dx + 150, 3000), "FP")
        for dy in (-900, 900):
            block.paint(metal, Rect(-3000, dy - 150, 3000, dy + 150), "FP")
    with pytest.raises(ComposeError, match=r"1 supply vias have no room for a second via: VSS via2 at 0.000, 0.000 um"):
        compose.double_vias(block, ("VDD", "VSS"))


def test_a_via_array_fills_its_area_and_keeps_the_via_spacing():
    area = Rect(0, 0, 2000, 1000)
    found = compose.via_array("via2", area)
    pitch = compose.VIA_PITCH["via2"]
    assert len(found) == ((2000 - R.VIA2_DRAWN) // pitch + 1) * ((1000 - R.VIA2_DRAWN) // pitch + 1)
    assert all(compose.inside(rect, area) for rect in found)
    xs = sorted({rect.x1 for rect in found})
    assert all(later - earlier == pitch for earlier, later in zip(xs, xs[1:]))


def test_an_area_too_small_for_a_via_gets_none_and_draw_vias_refuses_it():
    block = careful_block()
    small = Rect(0, 0, R.VIA2_DRAWN - R.GRID, 2000)
    assert compose.via_array("via2", small) == []
    with pytest.raises(ComposeError, match="only 0 via2 fit"):
        compose.draw_vias(block, "via2", small, "VSS")


def test_a_via2_is_never_stacked_on_a_via1():
    block = careful_block()
    block.paint("via1", compose.square(0, 0, R.VIA1_DRAWN), None)
    assert compose.stacked(block, "via2", compose.square(0, 0, R.VIA2_DRAWN))
    assert not compose.stacked(block, "via2", compose.square(R.VIA2_DRAWN, 0, R.VIA2_DRAWN))


def test_claim_puts_unnamed_cell_metal_on_a_net_and_refuses_an_empty_place():
    block = careful_block()
    track = Rect(0, 0, 5000, 280)
    block.shapes.append(("metal2", track, None))
    assert compose.claim(block, "metal2", track, "VDD") == 1
    assert compose.claim(block, "metal2", track, "VDD") == 1
    assert block.shapes[-1] == ("metal2", track, "VDD")
    with pytest.raises(ComposeError, match="no metal2 that is unnamed or on VDD"):
        compose.claim(block, "metal2", track.shift(0, 5000), "VDD")
