from .canvas import Canvas, pin
from .devices import MODELS, mos
from .pair import Block, cover_implants, track, unit_geometry, unit_row
from .rules import TRACK_PITCH


def current_mirror(layout, model, w, l, ratio, dummies=True, name=None):
    """A diode-connected reference of one w x l um unit and an output of ratio units in one row.

    The reference sits in the middle of the output units (left of the middle for an odd ratio). Gates share
    the IN line below the row, sources and drains run on Metal2 above it. Pins IN, OUT and S are on Metal2.
    """
    if model not in MODELS:
        raise ValueError(f"unknown model {model}")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ValueError(f"ratio must be a whole number of units, not {ratio!r}")
    unit = mos(layout, model, w, l, 1)
    cell = layout.create_cell(name or f"mirror_{unit.cell.name}_1to{ratio}{'_dummies' if dummies else ''}")
    canvas = Canvas(cell)

    _, _, base = unit_geometry(unit, layout)
    nets = [("IN", "OUT")] * ratio
    nets.insert(ratio // 2, ("IN", "IN"))
    vias = unit_row(canvas, unit, nets, ["IN"], {"S": base, "OUT": base + TRACK_PITCH}, dummies)
    cover_implants(canvas, model)

    block = Block(cell)
    for net in ("IN", "OUT", "S"):
        block.pins[net] = track(canvas, vias[net])
        pin(canvas, "Metal2", net, block.pins[net])
    return block
