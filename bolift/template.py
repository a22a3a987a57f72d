"""Row template shared by every bolift cell, in um, as read from sg13g2_stdcell."""

# Site and row
SITE = "CoreSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
SITE_SYMMETRY = "Y"

# Rails on Metal1, centred on the bottom (VSS) and top (VDD) edges
RAIL_WIDTH = 0.44

# NWell over the pMOS half
NWELL_BOTTOM = 1.75
NWELL_ABOVE_TOP = 0.39
NWELL_BEYOND_SIDE = 0.24

# pSD over the pMOS half, and over the substrate tie under VSS
PSD_BOTTOM = 1.76
PSD_TOP = 3.60
PSD_BEYOND_SIDE = 0.07
TIE_PSD_HALF_HEIGHT = 0.18

# Rail ties, one Activ strip along each rail with a row of contacts.
# The kit draws no nSD on its n-well ties, since n+ is what Activ gets wherever pSD is absent.
TIE_ACTIV_HALF_HEIGHT = 0.15
TIE_CONT_SIZE = 0.16
TIE_CONT_PITCH = 0.48
TIE_CONT_FIRST = 0.16
TIE_NSD = False

# Pins lie on the vertical routing tracks (Metal2, pitch and offset of the tech LEF)
PIN_PITCH = 0.48
PIN_OFFSET = 0.0

# GDS layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

LAYER_NAMES = {
    "Activ.drawing": ACTIV,
    "GatPoly.drawing": GATPOLY,
    "Cont.drawing": CONT,
    "nSD.drawing": NSD,
    "Metal1.drawing": METAL1,
    "Metal1.pin": METAL1_PIN,
    "Metal1.text": METAL1_LABEL,
    "pSD.drawing": PSD,
    "NWell.drawing": NWELL,
    "prBoundary.boundary": BOUNDARY,
}

# Double-height site: VSS on both outer rails, VDD shared in the middle.
# The upper half is the lower half mirrored about the middle rail.
DH_SITE = "bo_dh_site"
DH_SITE_WIDTH = SITE_WIDTH
DH_ROW_HEIGHT = 2 * ROW_HEIGHT
DH_VSS_RAILS = (0.0, DH_ROW_HEIGHT)
DH_VDD_RAIL = ROW_HEIGHT

GRID = 0.005


def nm(value):
    """um to database units (1 nm), refusing anything off the 5 nm grid."""
    units = round(value * 1000)
    if abs(units - value * 1000) > 1e-6 or units % round(GRID * 1000):
        raise ValueError(f"{value} um is off the {GRID} um manufacturing grid")
    return units
