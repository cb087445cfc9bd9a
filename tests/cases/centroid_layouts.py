"""Small pair and mirror layouts for the centroid check's tests, written as GDS with klayout.db.

Each gate has its own diffusion and a poly stub up to a contacted pad, which climbs
through li1 and mcon to a metal1 pad carrying the gate's label. A mirror's gates also
carry a contacted, labelled pad on the diffusion on either side. Coordinates are in nm.
"""

import klayout.db as db

from rombic import rules as R

GATE_LENGTH = 150
GATE_WIDTH = 1000
PITCH = 1000
PAD = 400
DIFFUSION_PAD = 230

# a mirror's gates stand far enough apart that an end finger can move out by 1.8 um
MIRROR_PITCH = 2000


def gates_abba(dx=0, dy=0):
    """ABBA at PITCH, with every B gate moved by (dx, dy)."""
    return [("GA", 0, 0), ("GB", PITCH + dx, dy), ("GB", 2 * PITCH + dx, dy), ("GA", 3 * PITCH, 0)]


def gates_aabb(dx=0, dy=0):
    """AABB at PITCH, with every B gate moved by (dx, dy): the centroids sit two pitches apart."""
    return [("GA", 0, 0), ("GA", PITCH, 0), ("GB", 2 * PITCH + dx, dy), ("GB", 3 * PITCH + dx, dy)]


def mirror(pattern="BBBBAABBBB", moves=None):
    """A mirror on gate net IN: A fingers drain into IN, B fingers into OUT, each with S on its left.

    moves maps a finger's index to the (dx, dy) it is moved by.
    """
    moves = moves or {}
    gates = []
    for index, letter in enumerate(pattern):
        dx, dy = moves.get(index, (0, 0))
        gates.append(("IN", index * MIRROR_PITCH + dx, dy, "S", "IN" if letter == "A" else "OUT"))
    return gates


def contact_stack(top, layer, middle, base, size):
    """licon, li, mcon and a metal1 pad of the given size centred on (middle, base)."""
    pad = db.Box(middle - size // 2, base - size // 2, middle + size // 2, base + size // 2)
    cut = db.Box(middle - 85, base - 85, middle + 85, base + 85)
    for name, box in (("licon1", cut), ("li1", pad), ("mcon", cut), ("met1", pad)):
        top.shapes(layer[name]).insert(box)
    return pad


def write_layout(path, gates, labels=None):
    """One top cell with a labelled gate stack per entry of gates.

    An entry is (net, x, y) at the gate's lower left, or (net, x, y, left, right) with the nets of
    the diffusion pads on either side. labels maps a net to the text on its pads; None leaves that
    net's pads unlabelled.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    layer = {name: layout.layer(*R.GDS_LAYERS[name]) for name in ("diff", "poly", "licon1", "li1", "mcon", "met1")}
    text_layer = layout.layer(*R.GDS_LABELS["met1"])

    def label(net, pad):
        text = net if labels is None else labels.get(net)
        if text:
            top.shapes(text_layer).insert(db.Text(text, db.Trans(pad.center())))

    for net, x, y, *sides in gates:
        top.shapes(layer["diff"]).insert(db.Box(x - 300, y, x + GATE_LENGTH + 300, y + GATE_WIDTH))
        top.shapes(layer["poly"]).insert(db.Box(x, y - 130, x + GATE_LENGTH, y + GATE_WIDTH + 300))

        middle = x + GATE_LENGTH // 2
        pad_y = y + GATE_WIDTH + 300
        pad = db.Box(middle - PAD // 2, pad_y, middle + PAD // 2, pad_y + PAD)
        top.shapes(layer["poly"]).insert(pad)
        label(net, contact_stack(top, layer, middle, pad_y + PAD // 2, PAD))

        if sides:
            left, right = sides
            base = y + GATE_WIDTH // 2
            label(left, contact_stack(top, layer, x - 150, base, DIFFUSION_PAD))
            label(right, contact_stack(top, layer, x + GATE_LENGTH + 150, base, DIFFUSION_PAD))

    layout.write(str(path))
    return path


# MIM units for the array cases: each unit stands on its own metal3 plate, with a contact of via3
# up to a metal4 pad over it. The top plate's label sits on the metal4 pad and the bottom plate's
# on the metal3 beside the capm.
UNIT = 4000
UNIT_PITCH = 10000
PLATE_MARGIN = 500


def array_row(groups="BAB", moves=None):
    """One row of units at UNIT_PITCH, named by their groups' letters; moves maps an index to (dx, dy)."""
    moves = moves or {}
    units = []
    for index, letter in enumerate(groups):
        dx, dy = moves.get(index, (0, 0))
        units.append((f"T{letter}", f"B{letter}", index * UNIT_PITCH + dx, dy))
    return units


def write_array(path, units, labels=None):
    """One top cell with a unit per entry (top net, bottom net, x, y) at the capm's lower left.

    labels maps a net to its text; a net it leaves out is unlabelled.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    layer = {name: layout.layer(*R.GDS_LAYERS[name]) for name in ("met3", "capm", "via3", "met4")}

    def label(net, name, x, y):
        text = net if labels is None else labels.get(net)
        if text:
            top.shapes(layout.layer(*R.GDS_LABELS[name])).insert(db.Text(text, db.Trans(db.Point(x, y))))

    for upper, lower, x, y in units:
        plate = db.Box(x, y, x + UNIT, y + UNIT)
        top.shapes(layer["met3"]).insert(plate.enlarged(PLATE_MARGIN, PLATE_MARGIN))
        top.shapes(layer["capm"]).insert(plate)
        top.shapes(layer["via3"]).insert(db.Box(x + 1000, y + 1000, x + 1200, y + 1200))
        top.shapes(layer["met4"]).insert(plate.enlarged(-200, -200))
        label(upper, "met4", x + UNIT // 2, y + UNIT // 2)
        label(lower, "met3", x - PLATE_MARGIN // 2, y + UNIT // 2)

    layout.write(str(path))
    return path
