"""GDS layers of SG13G2 used by the own primitives, as (layer, datatype)."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
SUBSTRATE = (40, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)

# text layers that name nets
LABEL = {
    METAL1: (8, 25),
    METAL2: (10, 25),
    METAL3: (30, 25),
    METAL4: (50, 25),
    METAL5: (67, 25),
    TOPMETAL1: (126, 25),
    SUBSTRATE: (40, 25),
}
PIN = {metal: (metal[0], 2) for metal in LABEL if metal != SUBSTRATE}
