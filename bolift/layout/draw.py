"""A flat cell drawn in um on the template's layers, with the kit's transistor PCells."""

import math

import klayout.db as db

from .. import template as tpl
from . import rules

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# Internal wiring above Metal1
VIA1 = (19, 0)
METAL2 = (10, 0)

# Only mask layers are kept from the PCells. Their pin shapes, device texts and
# the Substrate and HeatTrans markers would otherwise mix with our own pins.
MASKS = (tpl.ACTIV, tpl.GATPOLY, tpl.CONT, tpl.NSD, tpl.METAL1, tpl.PSD, tpl.NWELL, VIA1, METAL2)
LABEL_SIZE = 0.2


class LayoutError(Exception):
    pass


def whole_sites(width):
    return math.ceil(round(width / tpl.SITE_WIDTH, 6))


class Canvas:
    def __init__(self, name, sites):
        self.name = name
        self.width = sites * tpl.SITE_WIDTH
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = TECHNOLOGY
        self.cell = self.layout.create_cell(name)
        self.pins = []
        if db.Library.library_by_name(LIBRARY) is None:
            raise LayoutError(f"the kit's PCell library {LIBRARY} is not loaded: run under klayout -zz "
                              "with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")

    def _layer(self, layer):
        return self.layout.layer(*layer)

    def rect(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise LayoutError(f"{self.name}: empty rectangle ({left}, {bottom}; {right}, {top}) on {layer}")
        box = db.Box(tpl.nm(left), tpl.nm(bottom), tpl.nm(right), tpl.nm(top))
        self.cell.shapes(self._layer(layer)).insert(box)

    def centred(self, layer, x, y, width, height):
        self.rect(layer, round(x - width / 2, 6), round(y - height / 2, 6), round(x + width / 2, 6), round(y + height / 2, 6))

    def poly_contact(self, x, y, pad_width=None, pad_height=None, metal_along_x=True):
        """Cont on a GatPoly pad, with Metal1 over it that has its end enclosure along x or along y."""
        size = rules.CNT_A
        self.centred(tpl.GATPOLY, x, y, pad_width or size + 2 * rules.CNT_D, pad_height or size + 2 * rules.CNT_D)
        self.centred(tpl.CONT, x, y, size, size)
        if metal_along_x:
            self.centred(tpl.METAL1, x, y, size + 2 * rules.M1_C1, size)
        else:
            self.centred(tpl.METAL1, x, y, size, size + 2 * rules.M1_C1)

    def via1(self, x, y, metal1_along_x=True):
        """Via1 with its Metal1 end enclosure along x or along y; Metal2 always runs along y."""
        size = rules.V1_A
        self.centred(VIA1, x, y, size, size)
        wide, narrow = size + 2 * rules.V1_C1, size + 2 * rules.V1_C
        if metal1_along_x:
            self.centred(tpl.METAL1, x, y, wide, narrow)
        else:
            self.centred(tpl.METAL1, x, y, narrow, wide)
        self.centred(METAL2, x, y, size + 2 * rules.MN_C, size + 2 * rules.MN_C1)

    def pin(self, net, left, bottom, right, top, label=None):
        """Metal1 with its pin shape; label is the (x, y) of the net's text, if this piece carries it."""
        self.rect(tpl.METAL1, left, bottom, right, top)
        self.pins.append((net, (left, bottom, right, top), label))

    def transistor(self, kind, x, y, width, length, fingers):
        """The kit's nmos or pmos PCell with its first Activ corner at (x, y)."""
        params = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}
        device = self.layout.create_cell(kind, LIBRARY, params)
        if device is None:
            raise LayoutError(f"{self.name}: {LIBRARY} has no PCell {kind}")
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(tpl.nm(x), tpl.nm(y))))

    def finish(self):
        """Flatten, keep the PCells' mask layers, merge, then add pins, labels and the boundary."""
        self.cell.flatten(-1, True)
        keep = {self.layout.find_layer(*layer) for layer in MASKS} - {None}
        for index in self.layout.layer_indexes():
            if index not in keep:
                self.layout.clear_layer(index)
        for index in keep:
            shapes = self.cell.shapes(index)
            merged = db.Region(shapes)
            merged.merge()
            shapes.clear()
            shapes.insert(merged)

        for net, (left, bottom, right, top), label in self.pins:
            box = db.Box(tpl.nm(left), tpl.nm(bottom), tpl.nm(right), tpl.nm(top))
            self.cell.shapes(self._layer(tpl.METAL1_PIN)).insert(box)
            if label:
                text = db.Text(net, tpl.nm(label[0]), tpl.nm(label[1]))
                text.size = tpl.nm(LABEL_SIZE)
                self.cell.shapes(self._layer(tpl.METAL1_LABEL)).insert(text)
        self.rect(tpl.BOUNDARY, 0, 0, self.width, tpl.ROW_HEIGHT)

        for index in list(self.layout.layer_indexes()):
            if self.cell.shapes(index).is_empty():
                self.layout.delete_layer(index)
        tops = [cell.name for cell in self.layout.top_cells()]
        if tops != [self.name]:
            raise LayoutError(f"{self.name}: the layout has top cells {tops}")
        return self.layout


def row(canvas):
    """Rails, rail ties, wells and implants of a single-height cell."""
    width, height = canvas.width, tpl.ROW_HEIGHT
    rail = tpl.RAIL_WIDTH / 2
    tie = tpl.TIE_ACTIV_HALF_HEIGHT

    # rails
    canvas.pin("VSS", 0, -rail, width, rail, label=(width / 2, 0))
    canvas.pin("VDD", 0, height - rail, width, height + rail, label=(width / 2, height))

    # rail ties
    for centre in (0, height):
        canvas.rect(tpl.ACTIV, 0, centre - tie, width, centre + tie)
        left = tpl.TIE_CONT_FIRST
        while left + tpl.TIE_CONT_SIZE <= width - tpl.TIE_CONT_FIRST + 1e-9:
            half = tpl.TIE_CONT_SIZE / 2
            canvas.rect(tpl.CONT, left, centre - half, left + tpl.TIE_CONT_SIZE, centre + half)
            left = round(left + tpl.TIE_CONT_PITCH, 6)
    canvas.rect(tpl.PSD, -tpl.PSD_BEYOND_SIDE, -tpl.TIE_PSD_HALF_HEIGHT, width + tpl.PSD_BEYOND_SIDE, tpl.TIE_PSD_HALF_HEIGHT)

    # wells and implants
    canvas.rect(tpl.NWELL, -tpl.NWELL_BEYOND_SIDE, tpl.NWELL_BOTTOM, width + tpl.NWELL_BEYOND_SIDE, height + tpl.NWELL_ABOVE_TOP)
    canvas.rect(tpl.PSD, -tpl.PSD_BEYOND_SIDE, tpl.PSD_BOTTOM, width + tpl.PSD_BEYOND_SIDE, tpl.PSD_TOP)
