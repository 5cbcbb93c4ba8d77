from dataclasses import dataclass, field

try:
    import klayout.db as db
except ImportError:  # KLayout builds without the klayout module
    import pya as db

from . import primitives

LAYERS = dict(primitives.LAYERS) | {
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
}

# RULES IN DATABASE UNITS
CONT = 160  # Cnt.a
CONT_SPACE = 180  # Cnt.b
ACTIV_OVER_CONT = 70  # Cnt.c
POLY_OVER_CONT = 70  # Cnt.d
POLY_CONT_TO_ACTIV = 140  # Cnt.e
POLY_SPACE = 180  # Gat.b
POLY_TO_ACTIV = 70  # Gat.d
GATE_EXTENSION = 180  # Gat.c
ACTIV_SPACE = 210  # Act.b
METAL1_SPACE = 180  # M1.b
METAL1_AREA = 90_000  # M1.d, nm2
VIA = 190  # V1.a, V2.a
VIA_SPACE = 220  # V1.b
VIA_SIDE = {"Metal1": 10, "Metal2": 5, "Metal3": 5}  # V1.c, M2.c, M3.c
VIA_ENDCAP = 50  # V1.c1, M2.c1, M3.c1
METAL_WIDTH = 200  # M2.a, M3.a
METAL_SPACE = 210  # M2.b, M3.b
METAL_AREA = 144_000  # M2.d, M3.d, nm2
NWELL_OVER_ACTIV = 310  # NW.c
NWELL_TO_ACTIV = 310  # NW.d
NWELL_OVER_TIE = 240  # NW.e
NWELL_TO_TIE = 240  # NW.f
NWELL_SPACE = 620  # NW.b
NWELL_SPACE_OTHER = 1800  # NW.b1
PSD_OVER_ACTIV = 180  # pSD.c
PSD_OVER_GATE = 300  # pSD.i
PSD_TO_GATE = 300  # pSD.j
PSD_OVER_TIE = 30  # pSD.c1
PSD_TO_NTIE = 30  # pSD.d1
PSD_TO_NACTIV = 180  # pSD.d
PSD_SPACE = 310  # pSD.b
TIE_WIDTH = 300  # Activ across a tie strip, one contact with Cnt.c on both sides
CONT_PITCH = CONT + CONT_SPACE
HALF_VIA = VIA // 2
STRAP = VIA + 2 * VIA_SIDE["Metal1"]  # Metal1 line that takes a Via1
VIA_REACH = HALF_VIA + VIA_ENDCAP  # via centre to the end of the metal that caps it
TRACK_PITCH = 420  # Metal2 and Metal3 lines of 0.2 um with a little more than M2.b between them
STUB_MIN = -(-METAL_AREA // METAL_WIDTH)  # shortest line of minimum width that meets the area rule


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def to_box(dbox):
    return dbox.to_itype(primitives.DBU)


def centre(box):
    return (box.left + box.right) // 2, (box.bottom + box.top) // 2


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


POLY_PAD = CONT + 2 * POLY_OVER_CONT  # side of the GatPoly square under a gate contact
GATE_PAD_HEIGHT = VIA + 2 * VIA_SIDE["Metal1"]  # Metal1 of a gate contact with a Via1 on it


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


def guard_ring(canvas, inner, width=TIE_WIDTH):
    """A closed p+ ring tied to the substrate around inner: Activ, pSD, contacts all round and Metal1 over all."""
    outer = inner.enlarged(width, width)
    canvas.shape("Activ", ring_shape(outer, inner))
    canvas.shape("Metal1", ring_shape(outer, inner))
    canvas.shape("pSD", ring_shape(outer.enlarged(PSD_OVER_TIE, PSD_OVER_TIE), inner.enlarged(-PSD_OVER_TIE, -PSD_OVER_TIE)))
    contact_row(canvas, outer.left, outer.bottom, outer.right, inner.bottom)
    contact_row(canvas, outer.left, inner.top, outer.right, outer.top)
    # the sides stop one contact space short of the contacts in the corners
    end = ACTIV_OVER_CONT + CONT + CONT_SPACE - ACTIV_OVER_CONT
    contact_row(canvas, outer.left, inner.bottom + end, inner.left, inner.top - end)
    contact_row(canvas, inner.right, inner.bottom + end, outer.right, inner.top - end)
    return outer


def pin(canvas, metal, net, box):
    """A port: the pin shape and its text, both on the metal's own purposes."""
    canvas.box(f"{metal}.pin", box.left, box.bottom, box.right, box.top)
    x, y = centre(box)
    canvas.text(f"{metal}.text", net, x, y)


# CHANNEL ROUTING
@dataclass
class Pin:
    net: str
    x: int
    y: int
    metal: str  # the layer that reaches the pin: Metal1 takes a Via1 there, Metal3 a Via2, Metal2 none


@dataclass
class Channel:
    """Horizontal Metal3 tracks over a strip, fed by vertical Metal2 stubs from pins below and above it.

    Each net has one track from its leftmost to its rightmost pin or reach. Stubs of different nets closer than the
    Metal2 pitch must not overlap in height, which place() checks.
    """

    bottom: int  # centre of the lowest track
    pins: list = field(default_factory=list)
    reaches: dict = field(default_factory=dict)  # net: x values the track must reach without a stub
    tracks: dict = field(default_factory=dict)  # net: track index

    def add(self, net, x, y, metal="Metal1"):
        self.pins.append(Pin(net, x, y, metal))

    def reach(self, net, x):
        self.reaches.setdefault(net, []).append(x)

    def spans(self):
        spans = {}
        for net in {pin.net for pin in self.pins} | set(self.reaches):
            xs = [pin.x for pin in self.pins if pin.net == net] + self.reaches.get(net, [])
            left, right = min(xs) - VIA_REACH, max(xs) + VIA_REACH
            if right - left < STUB_MIN:
                right = left + STUB_MIN
            spans[net] = (left, right)
        return spans

    def assign(self, order=None):
        """Left-edge track assignment; nets in order (default: all) start from the lowest free track."""
        spans = self.spans()
        ends = []
        for net in sorted(spans, key=lambda name: (spans[name][0], name)):
            left, right = spans[net]
            for index, end in enumerate(ends):
                if left >= end + METAL_SPACE:
                    ends[index] = right
                    self.tracks[net] = index
                    break
            else:
                self.tracks[net] = len(ends)
                ends.append(right)
        return len(ends)

    def track_y(self, net):
        return self.bottom + self.tracks[net] * TRACK_PITCH

    @property
    def top(self):
        """Centre of the highest track."""
        return self.bottom + (max(self.tracks.values(), default=0)) * TRACK_PITCH

    def stubs(self):
        out = []
        for pin in self.pins:
            track = self.track_y(pin.net)
            low, high = min(pin.y, track) - VIA_REACH, max(pin.y, track) + VIA_REACH
            if high - low < STUB_MIN:
                if pin.y <= track:
                    low = high - STUB_MIN
                else:
                    high = low + STUB_MIN
            out.append((pin, low, high))
        return out

    def check(self):
        stubs = self.stubs()
        pitch = METAL_WIDTH + METAL_SPACE
        for index, (first, low, high) in enumerate(stubs):
            for second, low2, high2 in stubs[index + 1:]:
                if first.net == second.net or abs(first.x - second.x) >= pitch:
                    continue
                if low < high2 + METAL_SPACE and low2 < high + METAL_SPACE:
                    raise ValueError(f"stubs of {first.net} and {second.net} collide at x {first.x} and {second.x}")

    def draw(self, canvas):
        self.check()
        half = METAL_WIDTH // 2
        for pin, low, high in self.stubs():
            canvas.box("Metal2", pin.x - half, low, pin.x + half, high)
            if pin.metal != "Metal2":
                via(canvas, {"Metal1": "Metal1", "Metal3": "Metal2"}[pin.metal], pin.x, pin.y)
            via(canvas, "Metal2", pin.x, self.track_y(pin.net), "y", "x")
        for net, (left, right) in self.spans().items():
            y = self.track_y(net)
            canvas.box("Metal3", left, y - half, right, y + half)
