============
Row template
============

1. Scope
--------

Every cell of the library is drawn on one row template, taken from the kit's
sg13g2_stdcell cells so that a library cell and a kit cell abut in either order
and in either flip. The values were measured on the kit's sg13g2_inv_1,
sg13g2_nand2_1 and sg13g2_dfrbp_1 layouts and bind every cell. The generator
draws the frame from them, and its layer numbers are those of
generator/layers.py.

2. Template
-----------

All coordinates are in um, with the cell's lower left corner at the origin and
W its width.

=====================  ==========================================================
Item                   Value
=====================  ==========================================================
Row height             3.78, nine Metal1 tracks at a 0.42 pitch
Site                   CoreSite, 0.48 wide, symmetry Y
Cell width             a whole number of sites
Boundary               prBoundary (189/4), (0, 0) to (W, 3.78)
VSS rail               Metal1, y -0.22 to 0.22, full width
VDD rail               Metal1, y 3.56 to 4.00, full width
Substrate tie          Activ y -0.15 to 0.15 under pSD y -0.18 to 0.18,
                       x -0.07 to W + 0.07
Well tie               n+ Activ y 3.63 to 3.93, no pSD
Tie contacts           x = 0.16 + 0.48 k on both ties
NWell                  x -0.24 to W + 0.24, y 1.75 to 4.17
pSD over the pMOS      x -0.07 to W + 0.07, y 1.76 to 3.60
Pin grid               each signal pin covers a point x = 0.48 i,
                       y = 0.42 j (j = 2 to 7) with room for Via1 and its
                       Metal1 enclosure
Inner wiring           Metal1 and GatPoly, with Metal2 only where the router
                       fails and then under an OBS in the LEF
=====================  ==========================================================

Both ties run under the rails in every cell, as in the kit's cells. A row
therefore needs no tap cells.

3. Area and width budgets
-------------------------

Sign-off measures area as the bounding box of all drawn layers. On this
template the NWell sets the width and the VSS rail and NWell set the height, so
a cell W wide measures (W + 0.48) x 4.39 um2. The kit's sg13g2_xor2_1, 3.84 wide,
measures 18.96 um2 by this rule.

Each specification area limit thus fixes a width budget in sites, listed below.
A drawn cell carries its budget in its definition, cells/NAME/NAME.toml, and
the generator fails a cell that comes out wider.

==========================================  =====  =========  ===========
Cell                                        Sites  Width, um  Area, um2
==========================================  =====  =========  ===========
tspc_dff_1, tspc_div2_1                        14       6.72        31.61
tspc_nanddff_1, tspc_nordff_1, tspc_div2_2     16       7.68        35.82
tspc_dffr_1                                    17       8.16        37.93
presc23_1                                      29      13.92        63.22
tinv_1                                          7       3.36        16.86
tgxor2_1                                       10       4.80        23.18
sg13g2_dfrbp_1 (kit, for comparison)           29      13.92        63.22
==========================================  =====  =========  ===========
