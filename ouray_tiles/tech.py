"""IHP SG13G2: the layers the library draws on and the rule values it draws to.

Every length is in nm (the layout's database unit is 1 nm). Each rule value is
named by the kit's DRC rule (layout rules of the kit's KLayout deck, section 5).
"""

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
GRID_NM = 5

# GDS layer, datatype of the drawing layers.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# Pin (datatype 2) and text (datatype 25) layers of the routing metals: Magic
# reads a label on the pin layer as a port, KLayout's LVS reads the text layer.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PIN_LAYERS = {m: (LAYERS[m][0], 2) for m in METALS}
TEXT_LAYERS = {m: (LAYERS[m][0], 25) for m in METALS}

# GDS properties (PROPATTR numbers) that the drawer puts on every kit PCell
# instance, for the layout check: the device's name in the record, and for a
# unit of a declared matched set "ROW/SET: UNIT UNIT~ ...", every member of the
# set in the record's order, '~' after a unit drawn as the mirror image of the
# others about its own centre.
PROP_UNIT = 101
PROP_MATCHED = 102
# and on every kit PCell instance, what the kit was asked to draw: "KIND
# NAME=VALUE ..." (the PCell and its parameters as the drawer gave them, in
# name order), and where the record placed it in the cell that holds it:
# "ORIENT X Y" (nm). The layout check draws each device afresh from these and
# compares it with the device in the GDS.
PROP_DEVICE = 103
PROP_PLACE = 104

# Conducting layers a via stack may join, bottom to top, and the cut between
# each layer and the next.
STACK = ["Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_ABOVE = {
    "Activ": "Cont",
    "GatPoly": "Cont",
    "Metal1": "Via1",
    "Metal2": "Via2",
    "Metal3": "Via3",
    "Metal4": "Via4",
    "Metal5": "TopVia1",
    "TopMetal1": "TopVia2",
}

# Cuts: size (exact), space, and the space inside large arrays.
CUTS = {
    "Cont": {"size": 160, "space": 180, "array_space": 200, "array_min": 5},      # Cnt.a, Cnt.b, Cnt.b1 (more than 4 x 4)
    "Via1": {"size": 190, "space": 220, "array_space": 290, "array_min": 4},      # V1.a, V1.b, V1.b1 (more than 3 x 3)
    "Via2": {"size": 190, "space": 220, "array_space": 290, "array_min": 4},      # V2.a, V2.b, V2.b1
    "Via3": {"size": 190, "space": 220, "array_space": 290, "array_min": 4},      # V3.a, V3.b, V3.b1
    "Via4": {"size": 190, "space": 220, "array_space": 290, "array_min": 4},      # V4.a, V4.b, V4.b1
    "TopVia1": {"size": 420, "space": 420, "array_space": 420, "array_min": 10**6},  # TV1.a, TV1.b
    "TopVia2": {"size": 900, "space": 1060, "array_space": 1060, "array_min": 10**6},  # TV2.a, TV2.b
}

# Enclosure of a cut by the layer below and above it: (on all sides, endcap on
# one pair of opposite sides).
ENCLOSURE = {
    ("Activ", "Cont"): (70, 70),      # Cnt.c
    ("GatPoly", "Cont"): (70, 70),    # Cnt.d
    ("Metal1", "Cont"): (0, 50),      # M1.c, M1.c1
    ("Metal1", "Via1"): (10, 50),     # V1.c, V1.c1
    ("Metal2", "Via1"): (5, 50),      # M2.c, M2.c1
    ("Metal2", "Via2"): (5, 50),      # V2.c, V2.c1
    ("Metal3", "Via2"): (5, 50),      # M3.c, M3.c1
    ("Metal3", "Via3"): (5, 50),      # V3.c, V3.c1
    ("Metal4", "Via3"): (5, 50),      # M4.c, M4.c1
    ("Metal4", "Via4"): (5, 50),      # V4.c, V4.c1
    ("Metal5", "Via4"): (5, 50),      # M5.c, M5.c1
    ("Metal5", "TopVia1"): (100, 100),    # TV1.c
    ("TopMetal1", "TopVia1"): (420, 420),  # TV1.d
    ("TopMetal1", "TopVia2"): (500, 500),  # TV2.c
    ("TopMetal2", "TopVia2"): (500, 500),  # TV2.d
}

# Width, space and area (nm2) of the conducting layers.
WIDTH = {"Activ": 150, "GatPoly": 130, "Metal1": 160, "Metal2": 200, "Metal3": 200,
         "Metal4": 200, "Metal5": 200, "TopMetal1": 1640, "TopMetal2": 2000, "pSD": 310,
         "NWell": 620}   # Act.a Gat.a M1.a M2.a..M5.a TM1.a TM2.a pSD.a NW.a
SPACE = {"Activ": 210, "GatPoly": 180, "Metal1": 180, "Metal2": 210, "Metal3": 210,
         "Metal4": 210, "Metal5": 210, "TopMetal1": 1640, "TopMetal2": 2000, "pSD": 310,
         "NWell": 620}   # Act.b Gat.b M1.b M2.b..M5.b TM1.b TM2.b pSD.b NW.b
AREA_NM2 = {"Activ": 122000, "GatPoly": 90000, "Metal1": 90000, "Metal2": 144000,
            "Metal3": 144000, "Metal4": 144000, "Metal5": 144000}                  # Act.d Gat.e M1.d M2.d..M5.d

# Guard-ring contacts: the library spreads them evenly at no less than the
# contact pitch (Cnt.a + Cnt.b = 340 nm), so neighbours on a side are less than
# two pitches apart; the layout check holds every drawn ring to this.
RING_CONT_PITCH_MAX_NM = 2 * (160 + 180)

# Rules between layers that the cells draw to.
GATPOLY_TO_ACTIV = 70          # Gat.d
GATE_CONT_TO_ACTIV = 140       # Cnt.e
PSD_ENCLOSE_PTAP = 30          # pSD.c1: pSD over P+Activ in PWell
PSD_TO_NACTIV = 180            # pSD.d: pSD to unrelated N+Activ in PWell
PSD_TO_NGATE = 300             # pSD.j: pSD to an NFET gate
NWELL_ENCLOSE_NTAP = 240       # NW.e: NWell over an NWell tie (N+Activ)
NWELL_TO_PTAP = 240            # NW.f: NWell to a substrate tie (P+Activ)
NWELL_ENCLOSE_PACTIV = 310     # NW.c: NWell over P+Activ
NWELL_TO_NACTIV = 310          # NW.d: NWell to N+Activ outside it
# the thick-oxide NMOS (nmosHV): its PCell draws its own ThickGateOx over
# TGO.a and TGO.c; a guard ring (Activ outside the oxide) keeps TGO.b from
# it, and the ring's pSD keeps pSD.j1 from its gates
TGO_TO_ACTIV = 270             # TGO.b: ThickGateOx to Activ outside the thick oxide
PSD_TO_NGATE_HV = 400          # pSD.j1: pSD to an NFET gate inside ThickGateOx

# MOS devices of the kit: the least finger width and gate length (the PCell's
# Wmin and Lmin), and the finger width below which it must be a multiple of
# 10 nm to get contacts (signoff's note on the PCells).
MOS_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "nmosHV": "sg13_hv_nmos"}
# the thick-oxide NMOS (the kit's nmosHV PCell): its least gate length
MOS_HV_L_MIN_NM = 450
MOS_FINGER_MIN_NM = 150
MOS_L_MIN_NM = 130
MOS_FINGER_FINE_BELOW_NM = 300
MOS_FINGER_STEP_NM = 10
MIM_MODEL = "cap_cmim"
MIM_SIDE_MIN_NM = 1140         # MIM.a
MIM_AREA_MIN_NM2 = 1300000     # MIM.f

TERMINALS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "nmosHV": ("d", "g", "s", "b"),
             "cmim": ("top", "bottom")}


class KitError(ValueError):
    """The library was asked to draw for a kit it does not know."""


def check_kit(name):
    """Fail unless name is the kit this library is written for."""
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported: ouray-tiles draws for {KIT} only")
    return name


def snap(value_nm):
    """Round a length to the kit's 5 nm grid, away from zero at a half step."""
    q, r = divmod(abs(int(round(value_nm))), GRID_NM)
    out = (q + (1 if 2 * r >= GRID_NM else 0)) * GRID_NM
    return out if value_nm >= 0 else -out
