from dataclasses import dataclass, field
from itertools import cycle, islice

from .canvas import Canvas, pin, poly_contact, via
from .devices import MODELS, mos
from .dummy import contact_offset, dummy_ends
from .rules import (
    ACTIV_SPACE, BAND_PITCH, GATE_PAD_HEIGHT, METAL1_SPACE, METAL_WIDTH, STRAP, STUB_MIN, TRACK_PITCH,
    VIA_REACH, centre, db, layer, snap_down, to_box,
)

ORDERS = ("interdigitated", "common_centroid")
UNIT_GAP = ACTIV_SPACE
SIDE_MARGIN = 300  # Activ of the row ends to the Metal3 risers of a two-row pair


@dataclass
class Block:
    cell: db.Cell
    pins: dict = field(default_factory=dict)  # net: Metal2 pin box, nm


# ROWS OF UNITS
def unit_geometry(unit, layout):
    activ = unit.box("Activ")
    columns = unit.columns()
    clear = min(box.bottom for box in columns) - METAL1_SPACE - GATE_PAD_HEIGHT // 2
    return activ, snap_down(min(activ.bottom - contact_offset(), clear)), activ.top + contact_offset()


def rise(canvas, column, y, vias, net):
    """Metal1 from a source or drain column up to a Metal2 track, with the Via1 there."""
    x = centre(column)[0]
    canvas.box("Metal1", column.left, column.top, column.right, y)
    via(canvas, "Metal1", x, y, "y", "x")
    vias.setdefault(net, []).append(canvas.point(x, y))


def unit_row(canvas, unit, nets, gates, tracks, dummies):
    """Single-finger units left to right, each gate brought down to its contact band and each column up to a track.

    nets gives (gate, drain) per unit, gates the gate nets in band order below the row, tracks the row-frame y of
    each Metal2 track above it. Every source and the dummies go to track S. A unit whose drain is its gate is tied
    down to its own gate contact. Returns the Via1 centres per net in the cell frame.
    """
    activ, band, _ = unit_geometry(unit, canvas.layout)
    pitch = activ.width() + UNIT_GAP
    vias = {}
    for index, (gate_net, drain_net) in enumerate(nets):
        x = index * pitch - activ.left
        canvas.place(unit.cell, x, 0)
        gate = to_box(unit.gates[0]).moved(x, 0)
        source, drain = to_box(unit.source[0]).moved(x, 0), to_box(unit.drain[0]).moved(x, 0)

        # gate down to its band
        y = band - gates.index(gate_net) * BAND_PITCH
        gate_x = centre(gate)[0]
        canvas.box("GatPoly", gate.left, y, gate.right, gate.bottom)
        poly_contact(canvas, gate_x, y)
        via(canvas, "Metal1", gate_x, y, "x", "x")
        vias.setdefault(gate_net, []).append(canvas.point(gate_x, y))

        rise(canvas, source, tracks["S"], vias, "S")
        if drain_net == gate_net:
            canvas.box("Metal1", drain.left, y, drain.right, drain.bottom)
            canvas.box("Metal1", gate_x, y - GATE_PAD_HEIGHT // 2, drain.right, y + GATE_PAD_HEIGHT // 2)
        if drain_net in tracks:
            rise(canvas, drain, tracks[drain_net], vias, drain_net)

    if dummies:
        right = (len(nets) - 1) * pitch + activ.width()
        for dummy in dummy_ends(canvas, unit.model, unit.w, unit.l, 0, right, 0, UNIT_GAP, side="above"):
            x = centre(dummy.metal)[0]
            y = tracks["S"]
            canvas.box("Metal1", x - STRAP // 2, dummy.metal.bottom, x + STRAP // 2, max(y, dummy.metal.top))
            via(canvas, "Metal1", x, y, "y", "x")
            vias["S"].append(canvas.point(x, y))
    return vias


def track(canvas, points, reach=()):
    """A horizontal Metal2 line through every via centre, long enough for the area rule."""
    xs = [point.x for point in points] + list(reach)
    y = points[0].y
    left, right = min(xs) - VIA_REACH, max(xs) + VIA_REACH
    short = STUB_MIN - (right - left)
    if short > 0:
        left, right = left - short // 2, right + short - short // 2
    return canvas.box("Metal2", left, y - METAL_WIDTH // 2, right, y + METAL_WIDTH // 2)


def riser(canvas, x, bottom, top):
    """Metal3 between two Metal2 lines at x."""
    for y in (bottom, top):
        via(canvas, "Metal2", x, y, "x", "y")
    canvas.box("Metal3", x - METAL_WIDTH // 2, bottom - VIA_REACH, x + METAL_WIDTH // 2, top + VIA_REACH)


def cover_implants(canvas, model):
    """One NWell and one pSD over all PMOS units, so that no narrow gap is left between rows or dummies."""
    if MODELS[model] != "pmos":
        return
    for name in ("NWell", "pSD"):
        box = canvas.cell.bbox_per_layer(layer(canvas.layout, name))
        canvas.box(name, box.left, box.bottom, box.right, box.top)


# MATCHED PAIR
def pattern(first, second, count):
    return list(islice(cycle([first, second, second, first]), count))


def matched_pair(layout, model, w, l, fingers, order="interdigitated", dummies=True, name=None):
    """Devices A and B of w x l um each, split into single-finger units in ABBA order, with common source.

    Interdigitated is one row, common-centroid two rows (ABBA over BAAB) that share the drain and source lines
    between them. Pins GA, GB, DA, DB and S are on Metal2.
    """
    if model not in MODELS:
        raise ValueError(f"unknown model {model}")
    if order not in ORDERS:
        raise ValueError(f"order must be one of {ORDERS}, not {order!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of units, not {fingers!r}")
    if order == "common_centroid" and fingers % 2:
        raise ValueError(f"common_centroid pair of {fingers} fingers: the two rows need an even count")
    unit = mos(layout, model, w / fingers, l, 1)
    cell = layout.create_cell(name or f"pair_{unit.cell.name}_x{fingers}_{order}{'_dummies' if dummies else ''}")
    canvas = Canvas(cell)

    _, _, base = unit_geometry(unit, layout)
    gates = ["GA", "GB"]
    label = {"A": ("GA", "DA"), "B": ("GB", "DB")}
    if order == "interdigitated":
        tracks = {"S": base, "DA": base + TRACK_PITCH, "DB": base + 2 * TRACK_PITCH}
        rows = [(canvas, pattern("A", "B", 2 * fingers), tracks)]
    else:
        tracks = {"DA": base, "S": base + TRACK_PITCH, "DB": base + 2 * TRACK_PITCH}
        middle = tracks["S"]
        # the upper row is the lower one mirrored about the S line
        upper = canvas.moved(db.Trans(db.Trans.M0, 0, 2 * middle))
        rows = [(canvas, pattern("A", "B", fingers), tracks),
                (upper, pattern("B", "A", fingers), {net: 2 * middle - y for net, y in tracks.items()})]

    vias = []
    for row_canvas, units, row_tracks in rows:
        vias.append(unit_row(row_canvas, unit, [label[item] for item in units], gates, row_tracks, dummies))
    cover_implants(canvas, model)

    block = Block(cell)
    for net in ("DA", "S", "DB"):
        block.pins[net] = track(canvas, [point for row in vias for point in row[net]])
    if len(rows) == 1:
        for net in gates:
            block.pins[net] = track(canvas, vias[0][net])
    else:
        activ = cell.bbox_per_layer(layer(layout, "Activ"))
        sides = {"GA": activ.left - SIDE_MARGIN, "GB": activ.right + SIDE_MARGIN}
        for net, x in sides.items():
            lower = track(canvas, vias[0][net], [x])
            track(canvas, vias[1][net], [x])
            riser(canvas, x, vias[0][net][0].y, vias[1][net][0].y)
            block.pins[net] = lower
    for net, box in block.pins.items():
        pin(canvas, "Metal2", net, box)
    return block
