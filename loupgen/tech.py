KIT = "sg13g2"
DBU = 0.001  # um per database unit
GRID = 5  # manufacturing grid

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)

PIN_DATATYPE = 2
MARK = 1  # GDS attribute naming the primitive that drew a device shape, read by the matching check
TEXT_DATATYPE = 25
METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5,
          "TopMetal1": TOPMETAL1}

# DEVICES
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
MIN_W = 150  # Act.a, also the model's smallest width
MIN_L = 130  # Gat.a1, Gat.a2
MAX_FINGER_W = 10000  # keeps one finger's wiring inside the ring we draw

# FRONT END
ACT_SPACE = 210  # Act.b
POLY_SPACE = 180  # Gat.b
POLY_ENDCAP = 180  # Gat.c, GatPoly extension over Activ
POLY_TO_ACTIV = 70  # Gat.d
CONT_SIZE = 160  # Cnt.a
CONT_SPACE = 180  # Cnt.b
ACTIV_OVER_CONT = 70  # Cnt.c
POLY_OVER_CONT = 70  # Cnt.d
POLY_CONT_TO_ACTIV = 140  # Cnt.e
ACTIV_CONT_TO_POLY = 110  # Cnt.f
PSD_OVER_PACTIV = 180  # pSD.c, device in NWell
PSD_OVER_TAP = 30  # pSD.c1, substrate tie
PSD_TO_NACTIV = 180  # pSD.d
PSD_OVER_POLY = 120  # pSD enclosure of a PMOS gate end, as the kit's PCell draws it
NWELL_OVER_PACTIV = 310  # NW.c
NWELL_TO_NACTIV = 310  # NW.d
NWELL_OVER_NTAP = 240  # NW.e

# BACK END
M1_WIDTH = 160  # M1.a
M1_SPACE = 180  # M1.b
M1_WIDE_SPACE = 220  # M1.e, lines over 0.3 um wide
M1_WIDE = 300  # M1.e
M1_OVER_CONT_END = 50  # M1.c1
M1_MIN_AREA = 90000  # M1.d, nm2
VIA_SIZE = 190  # V1.a, Vn.a
VIA_SPACE = 220  # V1.b, Vn.b
M1_OVER_VIA = 10  # V1.c
M1_OVER_VIA_END = 50  # V1.c1
MN_WIDTH = 200  # Mn.a, Metal2 to Metal5
MN_SPACE = 210  # Mn.b
MN_WIDE_SPACE = 240  # Mn.e
MN_WIDE = 390  # Mn.e, lines over this width
MN_OVER_VIA = 5  # Mn.c
MN_OVER_VIA_END = 50  # Mn.c1
MN_MIN_AREA = 144000  # Mn.d, nm2
TOPVIA_SIZE = 420  # TV1.a
M5_OVER_TOPVIA = 100  # TV1.c
TM1_OVER_TOPVIA = 420  # TV1.d
TM1_WIDTH = 1640  # TM1.a
TM1_SPACE = 1640  # TM1.b


def snap(value):
    """Nearest grid point, in nanometres."""
    return int(round(value / GRID)) * GRID


def on_grid(value_nm):
    return value_nm % GRID == 0
