try:
    import klayout.db as db
except ImportError:  # KLayout builds without the klayout module
    import pya as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "GatPoly.pin": (5, 2),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "NWell.pin": (31, 2),
    "nBuLay": (32, 0),
    "Substrate": (40, 0),
    "HeatTrans": (51, 0),
    "TEXT": (63, 0),
}

# RULES IN DATABASE UNITS (1 nm)
DBU = 0.001
GRID = 5  # PCell snapping grid
CONT = 160  # Cnt.a
CONT_SPACE = 180  # Cnt.b
CONT_SPACE_ARRAY = 200  # Cnt.b1, arrays of 4 x 4 and more
CONT_ARRAY_COUNT = 4
ACTIV_OVER_CONT = 70  # Cnt.c
POLY_OVER_CONT = 70  # Cnt.d
POLY_CONT_TO_ACTIV = 140  # Cnt.e
GATE_TO_CONT = 110  # Cnt.f
GATE_TO_CONT_NARROW = 140  # Cnt.c + Gat.d, finger narrower than a contact pad
POLY_SPACE = 180  # Gat.b
GATE_EXTENSION = 180  # Gat.c
POLY_TO_ACTIV = 70  # Gat.d
ACTIV_SPACE = 210  # Act.b
METAL1_SPACE = 180  # M1.b
METAL1_ENDCAP = 50  # M1.c1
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
TAP_MIN = 780  # ptap1 and ntap1 minimum side in the kit
TIE_WIDTH = 300  # Activ across a tie strip, one contact with Cnt.c on both sides

# DERIVED SIZES
PAD = 2 * ACTIV_OVER_CONT + CONT  # Activ square around one contact
CONT_PITCH = CONT + CONT_SPACE
HALF_VIA = VIA // 2
STRAP = VIA + 2 * VIA_SIDE["Metal1"]  # Metal1 line that takes a Via1
VIA_REACH = HALF_VIA + VIA_ENDCAP  # via centre to the end of the metal that caps it
POLY_PAD = CONT + 2 * POLY_OVER_CONT  # side of the GatPoly square under a gate contact
GATE_PAD_HEIGHT = VIA + 2 * VIA_SIDE["Metal1"]  # Metal1 of a gate contact with a Via1 on it
BAND_PITCH = POLY_PAD + POLY_SPACE  # rows of gate contacts side by side
TRACK_PITCH = 420  # Metal2 and Metal3 lines of 0.2 um with a little more than M2.b between them
STUB_MIN = -(-METAL_AREA // METAL_WIDTH)  # shortest line of minimum width that meets the area rule
STUB_PITCH = METAL_WIDTH + METAL_SPACE  # Metal2 lines side by side


def layer(layout, name):
    number, datatype = LAYERS[name]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer == number and info.datatype == datatype:
            return index
    return layout.layer(db.LayerInfo(number, datatype))


def snap(value, grid=GRID):
    return -(-value // grid) * grid


def snap_down(value, grid=GRID):
    return value // grid * grid


def to_box(dbox):
    return dbox.to_itype(DBU)


def centre(box):
    return (box.left + box.right) // 2, (box.bottom + box.top) // 2
