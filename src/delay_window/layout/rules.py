"""SKY130 layers and rules"""

# GDS layer, datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# contacts and vias
CONTACT = 0.17
LICON_SPACE = 0.17
LICON_DIFF_END = 0.06
LICON_DIFF_SIDE = 0.04
LICON_GATE = 0.055
LICON_POLY = 0.05
LICON_POLY_END = 0.08
LICON_POLY_DIFF = 0.19
LICON_TAP = 0.12
NPC_LICON = 0.1
LI_LICON_END = 0.08
LI_WIDTH = 0.17
MCON_SPACE = 0.19
MET1_MCON_END = 0.06
VIA_SIZE = 0.15
VIA_MET = 0.055
VIA_MET_END = 0.085

# devices
POLY_ENDCAP = 0.13
IMPLANT_DIFF = 0.125
NWELL_PDIFF = 0.18

# wiring
MET1_COLUMN = 0.23
MET1_AREA = 0.083
TRACK = 0.28
TRACK_PITCH = 0.46
VIA2_SIZE = 0.2
VIA2_MET3_END = 0.085
MET4_WIDTH = 0.3
VIA3_SIZE = 0.2
# pads of a via stack, width and height: each encloses its vias as the rules ask, lies along
# the tracks of its level, and meets the level's minimum area
STACK = {
    1: (MET1, 0.26, 0.32),
    2: (MET2, 0.46, 0.28),
    3: (MET3, 0.64, 0.38),
    4: (MET4, 0.33, 0.33),
}
LINK = 0.38
VIAS = {1: (VIA, VIA_SIZE), 2: (VIA2, VIA2_SIZE), 3: (VIA3, VIA3_SIZE)}
MET3_CROSSER = 0.37
MET3_PITCH = 0.7

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID
