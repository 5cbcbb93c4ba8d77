from dataclasses import dataclass

from .canvas import poly_contact
from .devices import Mos, mos
from .rules import ACTIV_SPACE, CONT, POLY_CONT_TO_ACTIV, POLY_PAD, POLY_TO_ACTIV, db, to_box

SIDES = ("below", "above")


@dataclass
class Dummy:
    device: Mos
    x: int  # cell origin in the caller's frame, nm
    y: int
    activ: db.Box  # caller's frame
    metal: db.Box  # Metal1 that joins gate, source and drain, caller's frame


def contact_offset():
    """Gate contact centre to the Activ edge: Cnt.e for the cut and Gat.d for its GatPoly pad."""
    return max(POLY_CONT_TO_ACTIV + CONT // 2, POLY_TO_ACTIV + POLY_PAD // 2)


def tied_off(canvas, device, x, y, side):
    """One single-finger device at x, y with gate, source and drain shorted on Metal1 beside its Activ."""
    canvas.place(device.cell, x, y)
    activ = device.box("Activ").moved(x, y)
    gate = to_box(device.gates[0]).moved(x, y)
    source, drain = to_box(device.source[0]).moved(x, y), to_box(device.drain[0]).moved(x, y)
    gate_x = (gate.left + gate.right) // 2

    if side == "below":
        pad = poly_contact(canvas, gate_x, activ.bottom - contact_offset())
        bottom, top = pad.bottom, min(source.bottom, drain.bottom)
    else:
        pad = poly_contact(canvas, gate_x, activ.top + contact_offset())
        bottom, top = max(source.top, drain.top), pad.top
    # one solid strap under the columns and the pad leaves no Metal1 notch between them
    metal = canvas.box("Metal1", min(source.left, pad.left), bottom, max(drain.right, pad.right), top)
    return Dummy(device, x, y, activ, metal)


def dummy_ends(canvas, model, w, l, left, right, y, gap, side="below"):
    """Gate-tied dummies of w x l um with their Activ gap nm outside the row's Activ from left to right.

    y is the cell origin of the row's own devices. Each dummy keeps its Metal1 within its own Activ span,
    and the caller straps the returned metal boxes to the rail that holds the dummies off.
    """
    if side not in SIDES:
        raise ValueError(f"side must be one of {SIDES}, not {side!r}")
    if gap < ACTIV_SPACE:
        raise ValueError(f"gap {gap} nm is below the Activ space of {ACTIV_SPACE} nm")
    if left >= right:
        raise ValueError(f"row from {left} to {right} nm is empty")

    device = mos(canvas.layout, model, w, l, 1)
    activ = device.box("Activ")
    first = tied_off(canvas, device, left - gap - activ.right, y, side)
    second = tied_off(canvas, device, right + gap - activ.left, y, side)
    return first, second
