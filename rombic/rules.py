"""SKY130 layout numbers used by the generators, in nanometres, each with its rule name."""

# Grid
GRID = 5                      # manufacturing grid, 0.005 um

# Diffusion and tap
DIFF_WIDTH = 150              # difftap.1
GATE_WIDTH_MIN = 420          # difftap.2, transistor width
DIFF_SPACE = 270              # difftap.3
TAP_LICON_ENCLOSURE = 120     # licon.7, tap enclosure of licon along the strip
NWELL_DIFF_ENCLOSURE = 180    # difftap.8, nwell over p+ diffusion
NWELL_TAP_ENCLOSURE = 180     # difftap.10, nwell over n+ tap
NDIFF_NWELL_SPACE = 340       # difftap.9
PTAP_NWELL_SPACE = 130        # difftap.11
NWELL_WIDTH = 840             # nwell.1
TAP_REACH = 15000             # LU.2 and LU.3, any diffusion to the centre of the nearest tap contact of its well

# Poly
POLY_WIDTH = 150              # poly.1a
POLY_SPACE = 210              # poly.2
POLY_DIFF_SPACE = 75          # poly.4
DIFF_PAST_GATE = 250          # poly.7
POLY_ENDCAP = 130             # poly.8

# Local interconnect contact
LICON = 170                   # licon.1
LICON_SPACE = 170             # licon.2
DIFF_LICON_ENCLOSURE = 60     # licon.5c, on the wider pair of sides
POLY_LICON_ENCLOSURE = 50     # licon.8
POLY_LICON_ENCLOSURE_END = 80 # licon.8a, on one pair of opposite sides
LICON_GATE_SPACE = 55         # licon.11
POLY_LICON_DIFF_SPACE = 190   # licon.14

# Local interconnect
LI_WIDTH = 170                # li.1
LI_SPACE = 170                # li.3
LI_LICON_ENCLOSURE_END = 80   # li.5, on one pair of opposite sides

# Metal1 contact and metal1
MCON = 170                    # ct.1
MCON_SPACE = 190              # ct.2
M1_WIDTH = 140                # m1.1
M1_SPACE = 140                # m1.2
M1_MCON_ENCLOSURE = 30        # m1.4
M1_MCON_ENCLOSURE_END = 60    # m1.5, on one pair of opposite sides
M1_AREA = 83000               # m1.6, in square nanometres

# Via1 and metal2
VIA1 = 150                    # via.1a
VIA1_SPACE = 170              # via.2
M1_VIA1_ENCLOSURE = 55        # via.4a
M1_VIA1_ENCLOSURE_END = 85    # via.5a, on one pair of opposite sides
M2_WIDTH = 140                # m2.1
M2_SPACE = 140                # m2.2
M2_VIA1_ENCLOSURE = 55        # m2.4
M2_VIA1_ENCLOSURE_END = 85    # m2.5, on one pair of opposite sides

# Magic draws via1 as the cut plus its metal1 border, so its drawn square is wider than the cut
VIA1_DRAWN = VIA1 + 2 * M1_VIA1_ENCLOSURE

# Via2 and metal3
VIA2 = 200                    # via2.1a
M2_VIA2_ENCLOSURE = 40        # via2.4
M2_VIA2_ENCLOSURE_END = 85    # via2.4a, on one pair of opposite sides
M3_VIA2_ENCLOSURE = 65        # via2.5
M3_VIA2_ENCLOSURE_ADJACENT = 85  # via2.5, on two adjacent sides

# Magic draws via2 as the cut plus its metal2 border
VIA2_DRAWN = VIA2 + 2 * M2_VIA2_ENCLOSURE
VIA2_SPACE = 200              # via2.2
CAPM_VIA2_SPACE = 100         # capm.8
M3_AREA = 240000              # m3.6, in square nanometres

# a row's metal2 track takes a via1 from each strap and a via2 from above anywhere along it
TRACK_HEIGHT = max(VIA1_DRAWN, VIA2_DRAWN)

# Via3, metal3 and metal4
VIA3 = 200                    # via3.1
M3_WIDTH = 300                # m3.1
M3_SPACE = 300                # m3.2
M3_VIA3_ENCLOSURE = 60        # via3.4
M3_VIA3_ENCLOSURE_ADJACENT = 90  # via3.5, on two adjacent sides
M4_WIDTH = 300                # m4.1
M4_SPACE = 300                # m4.2
M4_VIA3_ENCLOSURE = 65        # m4.3
WIDE_METAL_SPACE = 400        # m3.3cd and m4.5ab, next to metal wider than 3 um

# Magic draws via3 and the MIM contact as the cut plus its metal3 border
VIA3_DRAWN = VIA3 + 2 * M3_VIA3_ENCLOSURE

# MIM capacitor (cap_mim_m3_1): the top plate is capm, the bottom plate metal3
CAPM_WIDTH = 1000             # capm.1
CAPM_SPACE = 840              # capm.2a
CAPM_PLATE_SPACE = 1200       # capm.2b, between bottom plates grown by capm.3
M3_CAPM_ENCLOSURE = 140       # capm.3
CAPM_VIA3_ENCLOSURE = 140     # capm.4
CAPM_VIA3_SPACE = 140         # capm.5
CAPM_M3_SPACE = 1340          # Magic's capm rule on metal3 that is not the unit's own bottom plate
MIM_CONTACT_INSET = 200       # the kit's own units keep their contact this far inside capm
CAPM_SIDE_MAX = 30000         # the kit's largest unit side

# Precision poly resistor (res_xhigh_po_0p35): the body is uhrpoly, each head xpc
XPOLY_WIDTH = 350             # the 0p35 model's width, which Magic extracts between 0.34 and 0.36 um
XPOLY_SPACE = 210             # poly.2, between precision resistors and their heads
XPOLY_HEAD = 2160             # licon.1c + li.5, xpc past each end of the body
XPOLY_DIFF_SPACE = 480        # poly.9, poly resistor to diffusion and tap
XPOLY_BODY_MIN = 350          # P+ poly.1a, Magic's uhrpoly width, which a body shorter than wide breaks
XPOLY_LENGTH_GAIN = 160       # Magic extracts l as the drawn body plus this

# Smallest gate-to-gate pitch with a diffusion contact between: poly.1a, licon.1 and twice licon.11
CONTACTED_POLY_PITCH = POLY_WIDTH + LICON + 2 * LICON_GATE_SPACE

# GDS layer and datatype of each layer that the layout checks read
GDS_LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}
GDS_LABELS = {
    "poly": (66, 5),
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

# Guard ring: space kept between the ring's tap and every shape it encloses. The widest of
# difftap.3 (tap to diffusion), difftap.9 (n+ diffusion to n-well), li.3 and m1.2 sets it.
RING_CLEARANCE = max(DIFF_SPACE, NDIFF_NWELL_SPACE, LI_SPACE, M1_SPACE)

# Transistor lengths the kit's models bin
LENGTH_MIN = {
    "nfet_01v8": 150,
    "nfet_01v8_lvt": 150,
    "pfet_01v8": 150,
    "pfet_01v8_lvt": 350,
}
LENGTH_MAX = 8000
WIDTH_MAX = 100000


def snap(value):
    """Round a length in nanometres up to the manufacturing grid."""
    return -(-int(round(value)) // GRID) * GRID
