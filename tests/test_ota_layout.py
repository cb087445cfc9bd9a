"""The OTA's top cell as make layouts built it."""

import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from rombic import rules as R
from rombic.blocks import floorplan, ota

GDS = Path("build/gds/ota.gds")
NETLIST = Path("build/netlist/ota.spice")
NM = 1000


@pytest.fixture(scope="module")
def top():
    """The top cell of the built OTA. A missing GDS fails every test here: run make layouts first."""
    if not GDS.is_file():
        pytest.fail(f"{GDS} is not built; run make layouts before the tests")
    layout = db.Layout()
    layout.read(str(GDS))
    cells = layout.top_cells()
    assert [cell.name for cell in cells] == ["ota"]
    return layout, cells[0]


def own_region(layout, cell, layer):
    """The top cell's own shapes on a drawn layer, without its subcells', merged."""
    return db.Region(cell.shapes(layout.layer(*R.GDS_LAYERS[layer]))).merged()


def metal_box(layout, cell):
    """The box of all metal1 to metal3 of the OTA, subcells too: the block's routed outline."""
    box = db.Box()
    for layer in ("met1", "met2", "met3"):
        box += cell.bbox(layout.layer(*R.GDS_LAYERS[layer]))
    return box


def labels(layout, cell):
    """Each label text of the top cell itself, with its point in nm and the layer it is on."""
    found = {}
    for name, (number, datatype) in R.GDS_LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((name, shape.text.x, shape.text.y))
    return found


def test_the_composition_draws_a_metal1_gap_at_exactly_m1_2(top):
    layout, cell = top
    metal1 = own_region(layout, cell, "met1")
    at_m1_2 = metal1.space_check(R.M1_SPACE + 1)
    assert at_m1_2.count() >= 1, "no gap of the top cell's own metal1 is as narrow as m1.2"
    assert metal1.space_check(R.M1_SPACE).count() == 0, "a gap of the top cell's own metal1 is under m1.2"


def test_the_gap_at_m1_2_lies_between_the_vss_and_vdd_straps(top):
    layout, cell = top
    metal1 = own_region(layout, cell, "met1")
    gaps = list(metal1.space_check(R.M1_SPACE + 1).each())
    heights = {edge.first.y1 for edge in gaps} | {edge.second.y1 for edge in gaps}
    box = cell.bbox()
    assert gaps and all(box.bottom < y < box.top for y in heights)
    # both edges of each gap are horizontal, one strap below and one above
    assert all(edge.first.dy() == 0 and edge.second.dy() == 0 for edge in gaps)


def test_the_ten_pins_are_labelled_once_each_on_metal_at_an_edge(top):
    layout, cell = top
    found = labels(layout, cell)
    assert sorted(found) == sorted(floorplan.PORTS)
    box = metal_box(layout, cell)
    for net, places in found.items():
        assert len(places) == 1, f"{net} is labelled {len(places)} times"
        layer, x, y = places[0]
        assert layer in ("met2", "met3"), f"{net} is labelled on {layer}"
        reach = 6 * NM
        assert min(x - box.left, box.right - x, y - box.bottom, box.top - y) <= reach, \
            f"{net} is labelled {x / NM}, {y / NM} um, not at an edge"


def test_the_pins_lie_as_the_plan_places_them(top):
    layout, cell = top
    found = {net: places[0][1:] for net, places in labels(layout, cell).items()}
    box = metal_box(layout, cell)
    bottom = [net for net, (x, y) in found.items() if y < box.bottom + 8 * NM and net != "VSS"]
    top_edge = [net for net, (x, y) in found.items() if y > box.top - 8 * NM and net != "VDD"]
    # each input beside the output that the integrator feeds back to it
    assert sorted(bottom, key=lambda net: found[net][0]) == ["OUTP", "INN", "INP", "OUTN"]
    assert sorted(top_edge, key=lambda net: found[net][0]) == ["VCM", "CMC", "CMX", "IBIAS"]
    for left, right in {"INN": "INP", "OUTP": "OUTN", "VCM": "IBIAS", "CMC": "CMX"}.items():
        (x1, y1), (x2, y2) = found[left], found[right]
        assert x1 < 0 < x2, f"{left} is not left of the centre line, or {right} not right of it"
        assert abs(x1 + x2) <= 2 * R.GRID, f"{left} and {right} are not mirrored in x"
    # CMC's pad reaches deeper than its neighbours', so its label sits lower
    for left, right in {"INN": "INP", "OUTP": "OUTN", "VCM": "IBIAS"}.items():
        assert found[left][1] == found[right][1], f"{left} and {right} are not at one height"


def gates(layout, instance):
    """The gates of a placed cell, poly over diffusion, where the top cell places them."""
    index = {name: layout.layer(*R.GDS_LAYERS[name]) for name in ("poly", "diff")}
    poly = db.Region(instance.cell.begin_shapes_rec(index["poly"])).transformed(instance.trans)
    diff = db.Region(instance.cell.begin_shapes_rec(index["diff"])).transformed(instance.trans)
    return (poly & diff).merged()


def metal_over_pair(layout, cell):
    """The top cell's own metal1 to metal3 shapes that lie over the input pair's gates, as boxes in um."""
    pairs = [instance for instance in cell.each_inst() if instance.cell.name == "ota_pair"]
    assert len(pairs) == 1, f"the top cell places ota_pair {len(pairs)} times"
    body = gates(layout, pairs[0])
    assert not body.is_empty(), "the placed ota_pair has no gates"
    found = []
    for layer in ("met1", "met2", "met3"):
        over = own_region(layout, cell, layer) & body
        found += [(layer, box.left / NM, box.bottom / NM) for box in (shape.bbox() for shape in over.each())]
    return found


def test_no_route_lies_over_the_input_pairs_gates(top):
    layout, cell = top
    assert metal_over_pair(layout, cell) == []


def schematic_cells():
    """The cell of each instance in the schematic's ota subcircuit."""
    text = NETLIST.read_text()
    body = re.search(r"^\.subckt ota .*?^\.ends ota", text, re.M | re.S)
    assert body, f"{NETLIST} has no ota subcircuit"
    return Counter(line.split()[-1] for line in body.group(0).splitlines() if line.startswith(("X", "x")))


def test_the_top_cell_places_exactly_the_cells_of_the_schematic(top):
    layout, cell = top
    placed = Counter(instance.cell.name for instance in cell.each_inst())
    assert placed == schematic_cells()


def test_every_cell_placed_twice_is_mirrored_about_the_centre_line(top):
    layout, cell = top
    centre2 = 0
    boxes = {}
    for instance in cell.each_inst():
        boxes.setdefault(instance.cell.name, []).append(instance.bbox())
    twice = {name: found for name, found in boxes.items() if len(found) == 2}
    assert set(twice) == {"ota_sink", "ota_top", "ota_booster", "ota_booster_cap", "ota_sense_resistor",
                          "ota_sense_bridge"}
    for name, (first, second) in twice.items():
        left, right = sorted((first, second), key=lambda found: found.left)
        assert left.left + right.right == centre2 and left.bottom == right.bottom, f"{name} is not mirrored"


def test_the_cells_that_serve_both_halves_sit_on_the_centre_line(top):
    """Each is placed where the floorplan centres its box; the built instances are those placements."""
    layout, cell = top
    data = ota.load()
    placed = {placement.name: placement for placement in floorplan.placements(ota.cells(data) | ota.tiles(data, ota.cells(data)))}
    origins = Counter((instance.cell.name, instance.trans.disp.x, instance.trans.disp.y) for instance in cell.each_inst())
    assert origins == Counter((placement.cell.cell.name, *placement.origin) for placement in placed.values())
    for name in ("pair", "tail", "share", "cmfb", "booster_tails"):
        box = placed[name].box
        assert abs(box.x1 + box.x2) <= R.GRID, f"{name} is off the centre line"
