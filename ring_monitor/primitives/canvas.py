from .rules import (
    ACTIV_OVER_CONT, CONT, CONT_PITCH, CONT_SPACE, HALF_VIA, METAL1_AREA, POLY_OVER_CONT, PSD_OVER_TIE, VIA, VIA_REACH,
    VIA_ENDCAP, VIA_SIDE, centre, db, layer,
)


class Canvas:
    """A cell to draw into, through a transformation from the caller's frame."""

    def __init__(self, cell, trans=None, layout=None):
        self.cell = cell  # None for a dry run that only works out positions
        self.layout = cell.layout() if cell else layout
        self.trans = trans or db.Trans()

    def moved(self, trans):
        return Canvas(self.cell, self.trans * trans, self.layout)

    def box(self, name, left, bottom, right, top):
        box = db.Box(left, bottom, right, top)
        if self.cell:
            self.cell.shapes(layer(self.layout, name)).insert(box.transformed(self.trans))
        return box

    def shape(self, name, shape):
        if self.cell:
            self.cell.shapes(layer(self.layout, name)).insert(shape.transformed(self.trans))

    def place(self, child, x=0, y=0, trans=None):
        local = db.Trans(x, y) * (trans or db.Trans())
        if self.cell:
            self.cell.insert(db.CellInstArray(child.cell_index(), self.trans * local))

    def point(self, x, y):
        return self.trans * db.Point(x, y)

    def text(self, name, string, x, y):
        point = self.point(x, y)
        if self.cell:
            self.cell.shapes(layer(self.layout, name)).insert(db.Text(string, db.Trans(point.x, point.y)))


# VIAS AND CONTACTS
def via(canvas, lower, x, y, lower_along="y", upper_along="y"):
    """A Via1 (lower Metal1) or Via2 (lower Metal2) centred on x, y with the least pads.

    Each pad puts its end caps along the axis that its wire runs on.
    """
    cut, upper = {"Metal1": ("Via1", "Metal2"), "Metal2": ("Via2", "Metal3")}[lower]
    canvas.box(cut, x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA)
    pads = {}
    for metal, along in ((lower, lower_along), (upper, upper_along)):
        side = HALF_VIA + VIA_SIDE[metal]
        across, reach = (side, VIA_REACH) if along == "y" else (VIA_REACH, side)
        pads[metal] = canvas.box(metal, x - across, y - reach, x + across, y + reach)
    return pads


def poly_contact(canvas, x, y):
    """A gate contact with its GatPoly pad and a Metal1 pad long enough for the area rule and a Via1 on top."""
    half = CONT // 2
    canvas.box("Cont", x - half, y - half, x + half, y + half)
    pad = half + POLY_OVER_CONT
    canvas.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
    height = VIA + 2 * VIA_SIDE["Metal1"]
    length = max(VIA + 2 * VIA_ENDCAP, -(-METAL1_AREA // height) + 1)
    length += length % 2
    return canvas.box("Metal1", x - length // 2, y - height // 2, x + length // 2, y + height // 2)



def contact_row(canvas, left, bottom, right, top):
    """Contacts centred across a strip and spread along it, at least Cnt.c inside its ends."""
    horizontal = right - left >= top - bottom
    start, end = (left, right) if horizontal else (bottom, top)
    middle = (bottom + top) // 2 if horizontal else (left + right) // 2
    span = end - start - 2 * ACTIV_OVER_CONT
    count = max(1, (span + CONT_SPACE) // CONT_PITCH)
    used = count * CONT + (count - 1) * CONT_SPACE
    first = start + ACTIV_OVER_CONT + (span - used) // 2
    first -= first % 5
    half = CONT // 2
    for index in range(count):
        low = first + index * CONT_PITCH
        if horizontal:
            canvas.box("Cont", low, middle - half, low + CONT, middle + half)
        else:
            canvas.box("Cont", middle - half, low, middle + half, low + CONT)
    return count


def tie(canvas, kind, left, bottom, right, top):
    """A substrate tie ("p") or well tie ("n") strip: Activ, one row of contacts and Metal1 over it; pSD for "p".

    The caller draws the NWell around an "n" tie.
    """
    canvas.box("Activ", left, bottom, right, top)
    contact_row(canvas, left, bottom, right, top)
    canvas.box("Metal1", left, bottom, right, top)
    if kind == "p":
        canvas.box("pSD", left - PSD_OVER_TIE, bottom - PSD_OVER_TIE, right + PSD_OVER_TIE, top + PSD_OVER_TIE)
    return db.Box(left, bottom, right, top)


def ring_shape(outer, inner):
    polygon = db.Polygon(outer)
    polygon.insert_hole(inner)
    return polygon


def pin(canvas, metal, net, box):
    """A port: the pin shape and its text, both on the metal's own purposes."""
    canvas.box(f"{metal}.pin", box.left, box.bottom, box.right, box.top)
    x, y = centre(box)
    canvas.text(f"{metal}.text", net, x, y)
