import math
from dataclasses import dataclass
from fractions import Fraction

from .rules import (
    ACTIV_OVER_CONT, CONT, CONT_ARRAY_COUNT, CONT_SPACE, CONT_SPACE_ARRAY, DBU, GATE_EXTENSION, GATE_TO_CONT,
    GATE_TO_CONT_NARROW, GRID, METAL1_ENDCAP, NWELL_OVER_ACTIV, NWELL_OVER_TIE, PAD, PSD_OVER_ACTIV, PSD_OVER_GATE,
    PSD_OVER_TIE, TAP_MIN, db, layer,
)

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
TAP_KINDS = ("ptap1", "ntap1")
# cell name: (group, model or kind, w, l, ng) of every device cell drawn here, for comparison with the kit
DRAWN = {}
LABEL_SIZE = 0.1
TAP_LABEL_SIZE = 0.15
HEAT_LABEL_SIZE = 0.001
LABEL_FONT = 2


@dataclass
class Mos:
    cell: db.Cell
    model: str
    w: float  # um, total over fingers
    l: float  # um
    ng: int
    source: list  # db.DBox of Metal1 per source column
    drain: list  # db.DBox of Metal1 per drain column
    gates: list  # db.DBox of GatPoly per finger
    bbox: db.DBox

    def columns(self):
        """Metal1 of every source and drain column in nm, left to right."""
        return sorted((box.to_itype(DBU) for box in self.source + self.drain), key=lambda box: box.left)

    def gate_boxes(self):
        """GatPoly of every finger in nm, left to right."""
        return sorted((box.to_itype(DBU) for box in self.gates), key=lambda box: box.left)

    def box(self, name):
        """Bounding box in nm of one layer of the device cell."""
        return self.cell.bbox_per_layer(layer(self.cell.layout(), name))


@dataclass
class Tap:
    cell: db.Cell
    kind: str
    w: float  # um
    l: float  # um
    metal: db.DBox
    bbox: db.DBox


# GRID HELPERS
def snap_down(value):
    """Floor to the 5 nm grid with the PCell's tolerance of a thousandth of a step."""
    return math.floor(Fraction(value) / GRID + Fraction(1, 1000)) * GRID


def on_grid(value_um, what):
    """Database units of a size that must sit on the 5 nm grid."""
    steps = value_um * 1000 / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{what} = {value_um:g} um is not a multiple of 5 nm")
    return round(steps) * GRID


def tag(value):
    text = f"{value:.3f}"
    if text.endswith("0"):
        text = text[:-1]
    return text.replace(".", "p").replace("-", "m")


def dbox(box):
    return db.DBox(box[0] * DBU, box[1] * DBU, box[2] * DBU, box[3] * DBU)


class Drawing:
    def __init__(self):
        self.boxes = []  # (layer name, (left, bottom, right, top) in dbu)
        self.texts = []  # (layer name, string, x, y, rotated, size), floats in um

    def box(self, name, left, bottom, right, top):
        self.boxes.append((name, (left, bottom, right, top)))
        return (left, bottom, right, top)

    def text(self, name, string, x, y, size, rotated=False):
        self.texts.append((name, string, x, y, rotated, size))

    def insert(self, layout, cell):
        for name, box in self.boxes:
            cell.shapes(layer(layout, name)).insert(db.Box(*box))
        for name, string, x, y, rotated, size in self.texts:
            text = db.DText(string, db.DTrans(1 if rotated else 0, False, x, y), size, LABEL_FONT)
            text.halign = db.HAlign.HAlignCenter
            text.valign = db.VAlign.VAlignCenter
            cell.shapes(layer(layout, name)).insert(text)


# LABEL POSITIONS
# A label centre can fall on half a database unit (odd L, odd finger width or
# odd tap width). KLayout rounds it from the float, so the sums below run in um
# floats in the order the kit generator adds them, and the tie breaks its way.
def gate_label_positions(finger, length, lift, ng):
    step = GRID * DBU
    width, gate, shift = (finger // GRID) * step, (length // GRID) * step, (lift // GRID) * step
    space = 0.07 + 0.07 if finger < PAD else 0.11
    bottom, top = -0.18, width + 0.18
    right_edge = 0.07 + 0.16
    centres = []
    for _ in range(ng):
        left = right_edge + space
        right = left + gate
        centres.append((left + right) / 2)
        right_edge = right + space + 0.16
    heat_y = ((bottom + shift) + (top + shift)) / 2
    text_y = (bottom + top) / 2 + shift
    return centres, heat_y, text_y


def tap_label_x(w):
    # the kit cell reads w as a string in um, scaled to metres and back
    return (w * 1e-06) * 1e6 / 2


def device_cell(layout, name, drawing, entry):
    """The cell of one parameter set, drawn the first time it is asked for and listed in DRAWN."""
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        drawing.insert(layout, cell)
    DRAWN[name] = entry
    return cell


# MOS GEOMETRY
def column_rows(span):
    return math.floor(Fraction(span - 2 * ACTIV_OVER_CONT + CONT_SPACE, CONT + CONT_SPACE) + Fraction(1, 1000))


def contact_offsets(height):
    """Contact bottoms inside a column of the given height, spread evenly."""
    rows = column_rows(height)
    if rows <= 0:
        return []
    if rows == 1:
        return [snap_down(Fraction(height - CONT, 2))]
    gap = Fraction(height - 2 * ACTIV_OVER_CONT - rows * CONT, rows - 1)
    return [snap_down(ACTIV_OVER_CONT + j * (CONT + gap)) for j in range(rows)]


def mos_drawing(kind, finger, length, ng):
    narrow = finger < PAD
    gate_space = GATE_TO_CONT_NARROW if narrow else GATE_TO_CONT
    lift = snap_down(Fraction(PAD - finger, 2)) if narrow else 0
    pitch = CONT + 2 * gate_space + length

    rows = max(1, column_rows(finger))
    first = ACTIV_OVER_CONT + lift + snap_down(Fraction(finger - 2 * ACTIV_OVER_CONT - rows * CONT - (rows - 1) * CONT_SPACE, 2))
    metal_bottom = min(first - METAL1_ENDCAP, lift)
    metal_top = max(first + CONT + (rows - 1) * (CONT + CONT_SPACE) + METAL1_ENDCAP, finger + lift)
    contacts = contact_offsets(finger + 2 * lift)

    drawing = Drawing()
    columns, gates = [], []
    for k in range(ng + 1):
        x = ACTIV_OVER_CONT + k * pitch
        columns.append(drawing.box("Metal1", x, metal_bottom, x + CONT, metal_top))
        for y in contacts:
            drawing.box("Cont", x, y, x + CONT, y + CONT)
        drawing.box("Activ", x - ACTIV_OVER_CONT, 0, x + CONT + ACTIV_OVER_CONT, PAD)
        if k < ng:
            left = x + CONT + gate_space
            gate = drawing.box("GatPoly", left, lift - GATE_EXTENSION, left + length, finger + lift + GATE_EXTENSION)
            gates.append(gate)
            drawing.box("HeatTrans", *gate)

    right = columns[-1][2] + ACTIV_OVER_CONT
    drawing.box("Activ", 0, lift, right, finger + lift)
    centres, heat_y, text_y = gate_label_positions(finger, length, lift, ng)
    for x in centres:
        drawing.text("HeatTrans", kind, x, heat_y, HEAT_LABEL_SIZE)
    drawing.text("TEXT", kind, centres[0], text_y, LABEL_SIZE, rotated=True)

    if kind == "nmos":
        # pin shapes
        drawing.box("Metal1.pin", *columns[0])
        drawing.box("Metal1.pin", *columns[1])
        drawing.box("GatPoly.pin", *gates[0])
    else:
        # implant, well and bulk pin
        well_extra = max(0, snap_down(Fraction(PAD - finger, 2)))
        drawing.box("pSD", -PSD_OVER_ACTIV, lift - PSD_OVER_GATE, right + PSD_OVER_ACTIV, finger + lift + PSD_OVER_GATE)
        drawing.box("NWell", -NWELL_OVER_ACTIV, lift - NWELL_OVER_ACTIV - well_extra,
                    right + NWELL_OVER_ACTIV, finger + lift + NWELL_OVER_ACTIV + well_extra)
        last = columns[-1][0]
        drawing.box("Substrate", last - ACTIV_OVER_CONT, 0, last + CONT + ACTIV_OVER_CONT, PAD)
    return drawing, columns, gates


def mos(layout, model, w, l, ng=1):
    if model not in MODELS:
        raise ValueError(f"unknown model {model}")
    ng = int(ng)
    if ng < 1:
        raise ValueError("ng must be at least 1")
    kind = MODELS[model]
    finger = on_grid(w / ng, "w/ng")
    length = on_grid(l, "l")
    if finger < 150 or length < 130:
        raise ValueError(f"{model} w={w} l={l} ng={ng} is below the minimum finger 0.15 x 0.13 um")

    drawing, columns, gates = mos_drawing(kind, finger, length, ng)
    name = f"{kind}_w{tag(w)}_l{tag(l)}_ng{ng}"
    cell = device_cell(layout, name, drawing, ("mos", model, w, l, ng))
    return Mos(cell=cell, model=model, w=w, l=l, ng=ng,
               source=[dbox(c) for c in columns[0::2]],
               drain=[dbox(c) for c in columns[1::2]],
               gates=[dbox(g) for g in gates],
               bbox=cell.dbbox())


# TAP GEOMETRY
def tap_contacts(width, height):
    def count(span, space):
        return (span - 2 * ACTIV_OVER_CONT + space + 1) // (CONT + space)

    space = CONT_SPACE
    across, up = count(width, space), count(height, space)
    if across >= CONT_ARRAY_COUNT and up >= CONT_ARRAY_COUNT:
        space = CONT_SPACE_ARRAY
        across, up = count(width, space), count(height, space)

    def starts(span, n):
        used = n * (CONT + space) - space + 2 * ACTIV_OVER_CONT
        offset = snap_down(Fraction(span - used, 2)) + ACTIV_OVER_CONT
        return [offset + i * (CONT + space) for i in range(n)]

    return starts(width, across), starts(height, up)


def tap_drawing(kind, width, height, label_x):
    xs, ys = tap_contacts(width, height)
    drawing = Drawing()
    for y in ys:
        for x in xs:
            drawing.box("Cont", x, y, x + CONT, y + CONT)
    left, bottom, right, top = xs[0], ys[0], xs[-1] + CONT, ys[-1] + CONT
    metal = drawing.box("Metal1", left, bottom - METAL1_ENDCAP, right, top + METAL1_ENDCAP)
    drawing.box("Activ", 0, 0, width, height)
    label_y = 0.01

    if kind == "ptap1":
        drawing.box("Metal1.pin", left, bottom, right, top)
        drawing.box("pSD", -PSD_OVER_TIE, -PSD_OVER_TIE, width + PSD_OVER_TIE, height + PSD_OVER_TIE)
        drawing.box("Substrate", 0, 0, width, height)
        for name in ("TEXT", "Substrate"):
            drawing.text(name, "sub!", label_x, label_y, TAP_LABEL_SIZE)
    else:
        drawing.box("Metal1.pin", *metal)
        drawing.box("Metal1.pin", left, bottom, right, top)
        drawing.box("NWell.pin", 0, 0, width, height)
        drawing.box("NWell", -NWELL_OVER_TIE, -NWELL_OVER_TIE, width + NWELL_OVER_TIE, height + NWELL_OVER_TIE)
        # the kit cell puts nBuLay under every ntap1
        drawing.box("nBuLay", -NWELL_OVER_TIE, -NWELL_OVER_TIE, width + NWELL_OVER_TIE, height + NWELL_OVER_TIE)
        for name in ("TEXT", "NWell"):
            drawing.text(name, "well", label_x, label_y, TAP_LABEL_SIZE)
    return drawing, metal


def tap(layout, kind, w, l):
    if kind not in TAP_KINDS:
        raise ValueError(f"unknown tap {kind}")
    width, height = on_grid(w, "w"), on_grid(l, "l")
    if width < TAP_MIN or height < TAP_MIN:
        raise ValueError(f"{kind} w={w} l={l} is below the kit minimum of 0.78 um")
    drawing, metal = tap_drawing(kind, width, height, tap_label_x(w))
    name = f"{kind}_w{tag(width * DBU)}_l{tag(height * DBU)}"
    cell = device_cell(layout, name, drawing, ("tap", kind, w, l, None))
    return Tap(cell=cell, kind=kind, w=w, l=l, metal=dbox(metal), bbox=cell.dbbox())
