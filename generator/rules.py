# ----------------------------------------------------------------------------
# rules.py
# SG13G2 design-rule values used by the generator
# ----------------------------------------------------------------------------

# Values in nm, from SG13G2 layout rules, under each rule's own name.

RULES = {
    "Act.a":  150,    # Activ width
    "Act.b":  210,    # Activ space or notch
    "Gat.a":  130,    # GatPoly width
    "Gat.b":  180,    # GatPoly space or notch
    "Gat.c":  180,    # GatPoly extension over Activ (endcap)
    "Gat.d":   70,    # GatPoly space to Activ
    "Cnt.a":  160,    # Cont width
    "Cnt.b":  180,    # Cont space
    "Cnt.c":   70,    # Activ enclosure of Cont
    "Cnt.d":   70,    # GatPoly enclosure of Cont
    "Cnt.e":  140,    # Cont on GatPoly space to Activ
    "Cnt.f":  110,    # Cont on Activ space to GatPoly
    "M1.a":   160,    # Metal1 width
    "M1.b":   180,    # Metal1 space or notch
    "M1.c1":   50,    # Metal1 endcap enclosure of Cont
    "M1.d":   90000,  # Metal1 area, nm2
    "V1.a":   190,    # Via1 width
    "V1.b":   220,    # Via1 space
    "V1.c":    10,    # Metal1 enclosure of Via1
    "V1.c1":   50,    # Metal1 endcap enclosure of Via1
    "M2.a":   200,    # Metal2 width
    "M2.b":   210,    # Metal2 space or notch
    "M2.d":   144000, # Metal2 area, nm2
    "pSD.i":  300,    # pSD enclosure of a PFET gate
    "pSD.j":  300,    # pSD space to an NFET gate
    "NW.c":   310,    # NWell enclosure of P+Activ
    "NW.d":   310,    # NWell space to N+Activ
}


def rule(name):
    return RULES[name]


# ----------------------------------------------------------------------------
# Row template
# ----------------------------------------------------------------------------

# Taken from the kit's sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_dfrbp_1.

SITE            = 480
ROW_HEIGHT      = 3780
TRACK           = 420
RAIL_HALF       = 220
TIE_HALF        = 150
TIE_PSD_HALF    = 180
TIE_PITCH       = 480
TIE_CONTACT_X   = 160
WELL_BOTTOM     = 1750
WELL_OVERHANG   = 240
PSD_BOTTOM      = 1760
PSD_TOP         = 3600
PSD_OVERHANG    = 70
PIN_TRACKS      = range(2, 8)

# Diffusion rows: nMOS grows up from NMOS_BOTTOM, pMOS down from PMOS_TOP.
NMOS_BOTTOM     = TIE_PSD_HALF + rule("pSD.j")
PMOS_TOP        = PSD_TOP - rule("pSD.i")
NMOS_TOP_LIMIT  = WELL_BOTTOM - rule("NW.d")
PMOS_BOTTOM_MIN = WELL_BOTTOM + rule("NW.c")

# Pitches along a row
CONTACT_TO_GATE = rule("Cnt.a") // 2 + rule("Cnt.f") + rule("Gat.a") // 2
GATE_TO_GATE    = 400      # room for a poly contact pad beside a neighbour line
GAP_PITCH       = rule("Cnt.a") + 2 * rule("Cnt.c") + rule("Act.b")
EDGE_CLEARANCE  = 110      # half of Act.b, rounded to the 5 nm grid
POLY_PAD        = rule("Cnt.a") + 2 * rule("Cnt.d")
CONTACT_PITCH   = rule("Cnt.a") + rule("Cnt.b")
PAD_MARGIN      = 90       # half of M1.b and Gat.b from the cell side
