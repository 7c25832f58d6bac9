# SG13G2 layer map

# GDS layer and datatype of each drawn layer, from the SG13G2 Layout Rules, chapter 2
DRAWING = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "NWell": (31, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
}

PIN_DATATYPE = 2
TEXT_DATATYPE = 25

METALS = ("Metal1", "Metal2")


def pin_layer(name):
    return DRAWING[name][0], PIN_DATATYPE


def text_layer(name):
    return DRAWING[name][0], TEXT_DATATYPE
