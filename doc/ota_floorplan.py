"""Draws doc/ota_floorplan.png from the built OTA layout: wells, diffusion, poly and metal, with each cell
that the top cell places outlined and named.

    $PYTHON_EXE doc/ota_floorplan.py [build/gds/ota.gds] [doc/ota_floorplan.png]

A cell that the top cell places twice is named with (P) on the left half and (N) on the right.
"""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, frame colour, dither pattern (KLayout's index)
SHOWN = [
    (64, 20, 0xE8E0B0, 0xB0A060, 1),   # nwell
    (65, 20, 0x60C060, 0x208020, 0),   # diffusion
    (65, 44, 0x90D090, 0x208020, 2),   # tap
    (66, 20, 0xE04040, 0xA00000, 0),   # poly
    (68, 20, 0x4060FF, 0x2030A0, 5),   # metal1
    (69, 20, 0xC040C0, 0x802080, 9),   # metal2
    (70, 20, 0x40C0C0, 0x208080, 13),  # metal3
    (89, 44, 0xFF9040, 0xC06000, 3),   # capm
]
OUTLINE = (1000, 0)
WIDTH, HEIGHT = 1600, 1300
MARGIN = 4.0                       # um of white around the block
NAME_ROOM = 16.0


def cell_names(layout, top):
    """Each placed cell's name for the picture, with (P) or (N) where it is placed twice."""
    counts = {}
    for instance in top.each_inst():
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + 1
    centre = top.dbbox().center().x
    named = []
    for instance in top.each_inst():
        name = instance.cell.name
        box = instance.dbbox()
        if counts[name] > 1:
            name += " (P)" if box.center().x < centre else " (N)"
        named.append((name, box))
    return named


def outline(layout, top):
    """Each placed cell's box and name on a layer of their own, in this copy only."""
    index = layout.layer(*OUTLINE)
    for name, box in cell_names(layout, top):
        if not box.width():
            raise SystemExit(f"ota_floorplan: placed cell {name} has no box")
        top.shapes(index).insert(db.DPath([box.p1, db.DPoint(box.right, box.bottom), box.p2,
                                           db.DPoint(box.left, box.top), box.p1], 0.25))
        top.shapes(index).insert(db.DText(name.removeprefix("ota_"), db.DTrans(db.DVector(box.left, box.top + 0.6))))


def draw(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3.0")
    view.set_config("text-font", "0")
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != "ota" or not list(tops[0].each_inst()):
        raise SystemExit(f"ota_floorplan: {gds} holds no top cell ota with placed cells")
    top = tops[0]
    outline(layout, top)
    view.clear_layers()
    for layer, datatype, fill, frame, dither in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color, node.frame_color, node.dither_pattern = fill, frame, dither
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"{OUTLINE[0]}/{OUTLINE[1]}@1"
    node.fill_color = node.frame_color = 0x000000
    node.width = 2
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    # names run right from each box's left edge, so the rightmost needs room past the block
    box = top.dbbox().enlarged(MARGIN, MARGIN)
    view.zoom_box(db.DBox(box.left, box.bottom, box.right + NAME_ROOM, box.top))
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    arguments = sys.argv[1:] + ["build/gds/ota.gds", "doc/ota_floorplan.png"][len(sys.argv) - 1:]
    draw(*arguments[:2])
