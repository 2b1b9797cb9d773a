"""Drawing rules of cfcs_caparray (dbu, 1 nm)."""

# rules and choices, names from the kit's DRC manual
PLATE = 600      # Metal5 enclosure of MIM (MIM.c 0.6 um), the cmim PCell's bottom plate margin
COL_GAP = 600    # Metal5 space between plates of adjacent columns (M5.e 0.24 um, MIM.b 0.6 um met)
ROW_GAP = 600    # Metal5 space between plates of adjacent rows
WIRE = 1000      # bottom-plate wire width, Metal4 under the plates
WIRE_SPACE = 300  # space between the two wires of a column, centred on its centre line
EXT = 1300       # dummy plate extension out of the array, carries the TopVia1 row
TV1 = 420        # TopVia1 size (TV1.a), space 0.42 um (TV1.b)
TV1_IN = 430     # TopVia1 enclosure used (TV1.c 0.10 um by Metal5, TV1.d 0.42 um by TopMetal1)
TM1_SPACE = 1640  # TopMetal1 space (TM1.b)
BUS_W = 1000     # Metal3 bus width
BUS_SPACE = 500  # Metal3 bus space
BUS_GAP = 800    # from the bottom dummy extension to the first bus
VIA = 190        # Via3 and Via4 size (V3.a, V4.a), space 0.22 um (V3.b, V4.b)
VIA_PITCH = 410
VIA_IN = 200     # via enclosure used (V3.c, V4.c 0.005 um, M4.c1, M5.c1 endcap 0.05 um)
TM2_W = 2000     # TopMetal2 width (TM2.a 2.0 um)
M1_INSET = 140   # Metal1 inset in a ptap1 strip, as the PCell draws it
BUS_ORDER = ("C1BP", "C2BP", "C1BN", "C2BN")
