# ----------------------------------------------------------------------------
# tech.py   SG13G2 layers and drawing rules
# ----------------------------------------------------------------------------
"""Layer numbers and rule values of IHP SG13G2, each defined once.

Lengths are in nanometres (the GDS database unit is 1 nm). Each rule value
carries the kit's rule name from the SG13G2 layout rules.
"""

DBU_UM = 0.001
GRID = 5

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
METAL2      = (10, 0)
METAL2_PIN  = (10, 2)
METAL2_TEXT = (10, 25)
PSD         = (14, 0)
VIA1        = (19, 0)
NWELL       = (31, 0)
THICKGATEOX = (44, 0)

PIN_LAYERS = {
    "Metal1": (METAL1, METAL1_PIN, METAL1_TEXT),
    "Metal2": (METAL2, METAL2_PIN, METAL2_TEXT),
}

# ----------------------------------------------------------------------------
# Rules (nm)
# ----------------------------------------------------------------------------

ACT_WIDTH            = 150    # Act.a
ACT_SPACE            = 210    # Act.b
ACT_SD_EXTENSION     = 230    # Act.c

GATE_L_MIN_HV_NMOS   = 450    # Gat.a3
GATE_L_MIN_HV_PMOS   = 400    # Gat.a4
GATE_SPACE           = 180    # Gat.b
GATE_ENDCAP          = 180    # Gat.c
GATE_SPACE_ACTIV     = 70     # Gat.d

CONT_SIZE            = 160    # Cnt.a
CONT_SPACE           = 180    # Cnt.b
CONT_ACTIV_ENCLOSURE = 70     # Cnt.c
CONT_POLY_ENCLOSURE  = 70     # Cnt.d
CONT_POLY_TO_ACTIV   = 140    # Cnt.e
CONT_ACTIV_TO_GATE   = 110    # Cnt.f

M1_WIDTH             = 160    # M1.a
M1_SPACE             = 180    # M1.b
M1_SPACE_WIDE        = 220    # M1.e
M1_CONT_ENDCAP       = 50     # M1.c1
M1_VIA1_ENCLOSURE    = 10     # V1.c
M1_VIA1_ENDCAP       = 50     # V1.c1

VIA1_SIZE            = 190    # V1.a
VIA1_SPACE           = 220    # V1.b

M2_WIDTH             = 200    # M2.a
M2_SPACE             = 210    # M2.b
M2_SPACE_WIDE        = 240    # M2.e
M2_VIA1_ENCLOSURE    = 5      # M2.c
M2_VIA1_ENDCAP       = 50     # M2.c1

PSD_PGATE_ENCLOSURE  = 400    # pSD.i1, PFET gate inside ThickGateOx
PSD_NGATE_SPACE      = 400    # pSD.j1, NFET gate inside ThickGateOx
PSD_PACTIV_NWELL     = 180    # pSD.c
PSD_PACTIV_PWELL     = 30     # pSD.c1
PSD_NACTIV_NWELL     = 30     # pSD.d1
PSD_NACTIV_PWELL     = 180    # pSD.d
PSD_WIDTH            = 310    # pSD.a

TGO_ACTIV_ENCLOSURE  = 270    # TGO.a
TGO_GATE_ENCLOSURE   = 340    # TGO.c

NWELL_PACTIV_TGO     = 620    # NW.c1
NWELL_NTAP_TGO       = 620    # NW.e1
NWELL_NACTIV_TGO     = 620    # NW.d1
NWELL_PTAP_TGO       = 620    # NW.f1

LATCHUP_TIE_DISTANCE = 20000  # LU.a and LU.b


def snap(value):
    """Round a length in nm to the manufacturing grid."""
    return int(round(value / GRID)) * GRID


def snap_up(value):
    """Round a length in nm up to the manufacturing grid."""
    return -(-int(round(value)) // GRID) * GRID
