from .canvas import Canvas, contact_row, pin, poly_contact, ring_shape, tie, via
from .devices import DRAWN, MODELS, TAP_KINDS, Mos, Tap, mos, tap
from .guard import guard_ring
from .rules import DBU, LAYERS, centre, layer, to_box
