"""Layer numbers of the SG13G2 kit (libs.tech/klayout/tech/sg13g2.lyp), as (layer, datatype)."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
PWELL_BLOCK = (46, 21)

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}

# datatypes of pin shapes and labels on a metal layer
PIN, TEXT = 2, 25
