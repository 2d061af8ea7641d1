# ----------------------------------------------------------------------------
# rules.py
# SG13G2 design-rule values used by the generator
# ----------------------------------------------------------------------------

# Values in nm, from SG13G2 layout rules, under each rule's own name. They
# were compared with the rule texts of the kit's KLayout DRC deck.

RULES = {
    "Act.a":  150,    # Activ width
    "Act.b":  210,    # Activ space or notch
    "Act.c":  230,    # Activ extension past GatPoly (drain/source)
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

# Every vertex of the kit's sg13g2_stdcell lies on this grid.
GRID            = 5

# CoreSite and the Metal1 pitch of the kit's technology LEF
SITE            = 480
ROW_HEIGHT      = 3780
TRACK           = 420

# Frame of the kit's sg13g2_inv_1 and sg13g2_nand2_1
RAIL_HALF       = 220      # Metal1 rails 0.44 um high
TIE_HALF        = 150      # tie Activ 0.30 um high
TIE_PSD_HALF    = 180      # pSD over the substrate tie
TIE_PITCH       = 480      # one tie contact a site
TIE_CONTACT_X   = 160      # first tie contact from the cell side
WELL_BOTTOM     = 1750
WELL_TOP        = 4170     # 390 nm over the row
WELL_OVERHANG   = 240      # NWell past each cell side
PSD_BOTTOM      = 1760
PSD_TOP         = 3600
PSD_OVERHANG    = 70       # pSD past each cell side

# Metal1 tracks whose pin pads keep M1.b from both rails
PIN_TRACKS      = range(2, 8)

# Diffusion rows: nMOS grows up from NMOS_BOTTOM, pMOS down from PMOS_TOP.
NMOS_BOTTOM     = TIE_PSD_HALF + rule("pSD.j")
PMOS_TOP        = PSD_TOP - rule("pSD.i")
NMOS_TOP_LIMIT  = WELL_BOTTOM - rule("NW.d")
PMOS_BOTTOM_MIN = WELL_BOTTOM + rule("NW.c")

# Pitches along a row
CONTACT_TO_GATE = rule("Cnt.a") // 2 + rule("Cnt.f") + rule("Gat.a") // 2
POLY_PAD        = rule("Cnt.a") + 2 * rule("Cnt.d")
GAP_PITCH       = rule("Cnt.a") + 2 * rule("Cnt.c") + rule("Act.b")
CONTACT_PITCH   = rule("Cnt.a") + rule("Cnt.b")

# A poly contact pad beside a neighbour line, and Activ to the cell side,
# each one grid step over what its rules need
GATE_TO_GATE    = POLY_PAD // 2 + rule("Gat.b") + rule("Gat.a") // 2 + GRID
EDGE_CLEARANCE  = rule("Act.b") // 2 + GRID

# Routed Metal1 and poly keep half their spacing from the cell side.
PAD_MARGIN      = max(rule("M1.b"), rule("Gat.b")) // 2


# ----------------------------------------------------------------------------
# Routing grid
# ----------------------------------------------------------------------------

# A midpoint this near another grid column adds no column of its own.
MERGE_DISTANCE  = 60
