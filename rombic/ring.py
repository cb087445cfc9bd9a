"""Guard ring: a closed ring of tap with contacts, li and metal1 drawn around a box."""

from dataclasses import dataclass

from rombic import rules as R
from rombic.row import LayoutError
from rombic.tcl import Cell, Rect


@dataclass(frozen=True)
class RingKind:
    tap: str
    tap_contact: str
    well: str
    net: str


KINDS = {
    "ptap": RingKind("psd", "psc", "", "VSS"),
    "ntap": RingKind("nsd", "nsc", "nwell", "VDD"),
}

# contacts across the ring keep the wider of the licon and mcon spacings, so both arrays fit
CONTACT_SPACE = max(R.LICON_SPACE, R.MCON_SPACE)


@dataclass(frozen=True)
class Ring:
    box: Rect
    outer: Rect
    metal: list
    well: Rect
    net: str


def ring_width(contacts):
    return contacts * R.LICON + (contacts - 1) * CONTACT_SPACE + 2 * R.TAP_LICON_ENCLOSURE


def sides(box, width):
    """Bottom and top run the full length; left and right sit between them."""
    return [
        Rect(box.x1 - width, box.y1 - width, box.x2 + width, box.y1),
        Rect(box.x1 - width, box.y2, box.x2 + width, box.y2 + width),
        Rect(box.x1 - width, box.y1, box.x1, box.y2),
        Rect(box.x2, box.y1, box.x2 + width, box.y2),
    ]


def contact_areas(box, width):
    """Contact bands of the four sides, kept a contact space apart where they meet at the corners."""
    edge = R.TAP_LICON_ENCLOSURE
    bottom, top, left, right = sides(box, width)
    return [
        bottom.grow(-edge),
        top.grow(-edge),
        Rect(left.x1 + edge, bottom.y2 - edge + CONTACT_SPACE, left.x2 - edge, top.y1 + edge - CONTACT_SPACE),
        Rect(right.x1 + edge, bottom.y2 - edge + CONTACT_SPACE, right.x2 - edge, top.y1 + edge - CONTACT_SPACE),
    ]


def smallest_side():
    """Shortest side of the box that still leaves room for one contact on the left and right sides."""
    return R.LICON + 2 * CONTACT_SPACE - 2 * R.TAP_LICON_ENCLOSURE


def draw_ring(cell: Cell, box: Rect, kind, contacts=1):
    """Draw a closed ring whose inner edge is box, and return its metal and well."""
    if kind not in KINDS:
        raise LayoutError(f"ring kind {kind!r} is not one of {sorted(KINDS)}")
    if not isinstance(contacts, int) or isinstance(contacts, bool) or contacts < 1:
        raise LayoutError(f"contacts = {contacts}: a ring needs at least one row of contacts")
    least = smallest_side()
    if box.width < least or box.height < least:
        raise LayoutError(f"box {box.width / 1000} x {box.height / 1000} um is under the {least / 1000} um a side "
                          f"needs for one contact between the corners (licon.1, licon.2, ct.2, licon.7)")
    if any(value % R.GRID for value in (box.x1, box.y1, box.x2, box.y2)):
        raise LayoutError(f"box {box} is off the {R.GRID / 1000} um grid")
    ring = KINDS[kind]
    width = ring_width(contacts)

    # tap, contacts, li and metal1 on all four sides
    strips = sides(box, width)
    for strip in strips:
        cell.paint(ring.tap, strip)
    for area in contact_areas(box, width):
        cell.paint(ring.tap_contact, area)
    for strip in strips:
        cell.paint("locali", strip)
    for area in contact_areas(box, width):
        cell.paint("mcon", area)
    metal = [cell.paint("metal1", strip) for strip in strips]

    # the well covers the ring and all it encloses
    outer = box.grow(width)
    well = None
    if ring.well:
        well = cell.paint(ring.well, outer.grow(R.NWELL_TAP_ENCLOSURE))
    return Ring(box, outer, metal, well, ring.net)
