"""Small pair layouts for the centroid check's tests, written as GDS with klayout.db.

Each gate has its own diffusion and a poly stub up to a contacted pad, which climbs
through li1 and mcon to a metal1 pad carrying the gate's label. Coordinates are in nm.
"""

import klayout.db as db

from rombic import rules as R

GATE_LENGTH = 150
GATE_WIDTH = 1000
PITCH = 1000
PAD = 400


def gates_abba(dx=0, dy=0):
    """ABBA at PITCH, with every B gate moved by (dx, dy)."""
    return [("GA", 0, 0), ("GB", PITCH + dx, dy), ("GB", 2 * PITCH + dx, dy), ("GA", 3 * PITCH, 0)]


def gates_aabb(dx=0, dy=0):
    """AABB at PITCH, with every B gate moved by (dx, dy): the centroids sit two pitches apart."""
    return [("GA", 0, 0), ("GA", PITCH, 0), ("GB", 2 * PITCH + dx, dy), ("GB", 3 * PITCH + dx, dy)]


def write_layout(path, gates, labels=None):
    """One top cell with a labelled gate stack per entry of gates, (net, x, y) at the gate's lower left.

    labels maps a net to the text on its pads; None leaves that net's pads unlabelled.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    layer = {name: layout.layer(*R.GDS_LAYERS[name]) for name in ("diff", "poly", "licon1", "li1", "mcon", "met1")}
    text_layer = layout.layer(*R.GDS_LABELS["met1"])

    for net, x, y in gates:
        top.shapes(layer["diff"]).insert(db.Box(x - 300, y, x + GATE_LENGTH + 300, y + GATE_WIDTH))
        top.shapes(layer["poly"]).insert(db.Box(x, y - 130, x + GATE_LENGTH, y + GATE_WIDTH + 300))

        middle = x + GATE_LENGTH // 2
        pad_y = y + GATE_WIDTH + 300
        pad = db.Box(middle - PAD // 2, pad_y, middle + PAD // 2, pad_y + PAD)
        cut = db.Box(middle - 85, pad_y + PAD // 2 - 85, middle + 85, pad_y + PAD // 2 + 85)
        for name, box in (("poly", pad), ("licon1", cut), ("li1", pad), ("mcon", cut), ("met1", pad)):
            top.shapes(layer[name]).insert(box)

        text = net if labels is None else labels.get(net)
        if text:
            top.shapes(text_layer).insert(db.Text(text, db.Trans(pad.center())))

    layout.write(str(path))
    return path
