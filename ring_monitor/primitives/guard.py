from .canvas import contact_row, ring_shape
from .rules import ACTIV_OVER_CONT, CONT, CONT_SPACE, NWELL_OVER_TIE, NWELL_SPACE, PSD_OVER_TIE, TIE_WIDTH

KINDS = ("p", "n")
WELLS = ("ring", "box")


def guard_ring(canvas, inner, width=TIE_WIDTH, kind="p", well="ring"):
    """A closed tie ring around inner with contacts all round and Metal1 over all; returns its outer box.

    A "p" ring is p+ Activ in pSD and ties the substrate. An "n" ring is n+ Activ in NWell, with the NWell
    past the Activ by NW.e on both sides (well="ring"), or over the whole inner box (well="box") for a ring
    around PMOS that share its well. The hole of a "ring" well must be NW.b wide, so inner must then be at
    least 1.1 um on each side.
    """
    if kind not in KINDS or well not in WELLS:
        raise ValueError(f"guard ring kind {kind!r} with well {well!r}")
    outer = inner.enlarged(width, width)
    canvas.shape("Activ", ring_shape(outer, inner))
    canvas.shape("Metal1", ring_shape(outer, inner))
    if kind == "p":
        canvas.shape("pSD", ring_shape(outer.enlarged(PSD_OVER_TIE, PSD_OVER_TIE), inner.enlarged(-PSD_OVER_TIE, -PSD_OVER_TIE)))
    elif well == "box":
        canvas.shape("NWell", outer.enlarged(NWELL_OVER_TIE, NWELL_OVER_TIE))
    else:
        hole = inner.enlarged(-NWELL_OVER_TIE, -NWELL_OVER_TIE)
        if min(hole.width(), hole.height()) < NWELL_SPACE:
            raise ValueError(f"inner box {inner} is too small for the hole of an NWell ring")
        canvas.shape("NWell", ring_shape(outer.enlarged(NWELL_OVER_TIE, NWELL_OVER_TIE), hole))
    contact_row(canvas, outer.left, outer.bottom, outer.right, inner.bottom)
    contact_row(canvas, outer.left, inner.top, outer.right, outer.top)
    # the sides stop one contact space short of the contacts in the corners
    end = ACTIV_OVER_CONT + CONT + CONT_SPACE - ACTIV_OVER_CONT
    contact_row(canvas, outer.left, inner.bottom + end, inner.left, inner.top - end)
    contact_row(canvas, inner.right, inner.bottom + end, outer.right, inner.top - end)
    return outer
