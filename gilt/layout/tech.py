"""SG13G2 layers and the layout rules that the generators use."""

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
NWELL = (31, 0)

METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4}
PINS = {1: METAL1_PIN, 2: METAL2_PIN, 3: METAL3_PIN, 4: METAL4_PIN}
TEXTS = {1: METAL1_TEXT, 2: METAL2_TEXT, 3: METAL3_TEXT, 4: METAL4_TEXT}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3}

# DEVICES
# Only the 1.2 V core devices are drawn, so ThickGateOx never appears.
DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# RULES
# Values in nm, each named as in the SG13G2 Open Source Layout Rules.
GRID = 5              # grid
ACT_WIDTH = 150       # Act.a
ACT_SPACE = 210       # Act.b
GAT_WIDTH = 130       # Gat.a1, Gat.a2
GAT_SPACE = 180       # Gat.b
GAT_ENDCAP = 180      # Gat.c
GAT_TO_ACT = 70       # Gat.d
CNT_SIZE = 160        # Cnt.a
CNT_SPACE = 180       # Cnt.b
CNT_SPACE_ARRAY = 200 # Cnt.b1, arrays over 4 by 4
CNT_ACT_ENC = 70      # Cnt.c
CNT_GAT_ENC = 70      # Cnt.d
CNT_GAT_TO_ACT = 140  # Cnt.e
CNT_ACT_TO_GAT = 110  # Cnt.f
CNT_PSD_OVERLAP = 90  # Cnt.g2
M1_WIDTH = 160        # M1.a
M1_SPACE = 180        # M1.b
M1_SPACE_WIDE = 220   # M1.e
M1_CNT_ENDCAP = 50    # M1.c1
MX_WIDTH = 200        # M2.a, M3.a, M4.a
MX_SPACE = 210        # M2.b, M3.b, M4.b
MX_SPACE_WIDE = 240   # M2.e, M3.e, M4.e
VIA_SIZE = 190        # V1.a, V2.a, V3.a
VIA_SPACE = 220       # V1.b, V2.b, V3.b
VIA_SPACE_ARRAY = 290 # V1.b1, arrays over 3 by 3
VIA_ENC = 10          # V1.c on Metal1; M2.c and V2.c ask only 5
VIA_ENDCAP = 50       # V1.c1, M2.c1, V2.c1
PSD_WIDTH = 310       # pSD.a
PSD_ENC_PGATE = 300   # pSD.i
PSD_TO_NGATE = 300    # pSD.j
PSD_TO_NACT = 180     # pSD.d
NW_WIDTH = 620        # NW.a
NW_ENC_PACT = 310     # NW.c
NW_TO_NACT = 310      # NW.d
NW_ENC_NTAP = 240     # NW.e
NW_TO_PTAP = 240      # NW.f
LATCHUP_TIE = 20000   # LU.a, LU.b

# Derived pitches
SD_WIDTH = 2 * CNT_ACT_TO_GAT + CNT_SIZE   # contacted diffusion between two gates
CNT_PITCH = CNT_SIZE + CNT_SPACE
VIA_PITCH = VIA_SIZE + VIA_SPACE
TAP_WIDTH = 360      # tap Activ and its Metal1, room for one contact with margin
