from .canvas import Canvas, contact_row, pin, poly_contact, ring_shape, tie, via
from .devices import DRAWN, MODELS, TAP_KINDS, Mos, Tap, mos, tap
from .dummy import Dummy, dummy_ends
from .guard import guard_ring
from .mirror import current_mirror
from .pair import Block, matched_pair
from .rules import DBU, LAYERS, centre, layer, to_box
from .row import InverterRow, inverter_row
