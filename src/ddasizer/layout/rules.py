# drawn rules in nm, from the SG13G2 Layout Rules by section

# 5.8 GatPoly
POLY_ENDCAP = 180

# 5.10 pSD
PSD_ENCLOSURE = 180
PSD_TAP_ENCLOSURE = 100

# 5.14 Cont (the space is the array value of Cnt.b1, so long runs need no count)
CONT = 160
CONT_SPACE = 220
CONT_ACTIV_ENCLOSURE = 70
CONT_TO_GATE = 110

# 5.16 Metal1, 5.17 Metal2 to Metal5
M1_ENDCAP = 50
METAL_WIDTH = 200
METAL_SPACE = 210
METAL_MIN_AREA = 144000

# 5.19 Via1, 5.20 Via2 to Via4
VIA = 190
VIA_SPACE = 220
VIA_ENDCAP = 50

# 5.21 TopVia1
TOPVIA = 420
TOPVIA_M5_ENCLOSURE = 100

GRID = 5

# pitches of the primitives, each with some margin over the rules above
STRIP = CONT_TO_GATE + CONT + CONT_TO_GATE
STRIP_METAL = VIA + 2 * 15
WIRE = METAL_WIDTH
WIRE_SPACE = 300
BAR = 300
BAR_PITCH = 600
BAR_FIRST = 400
TAP = CONT + 2 * 90
