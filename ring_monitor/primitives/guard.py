from .canvas import contact_row, ring_shape
from .rules import ACTIV_OVER_CONT, CONT, CONT_SPACE, PSD_OVER_TIE, TIE_WIDTH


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
