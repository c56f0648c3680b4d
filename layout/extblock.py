# ==========================================================
# extblock.py  Add EXTBlock over every rppd of a GDS
# ==========================================================
# klayout -zz -r layout/extblock.py -rd gds=build/layout/core.gds
# Magic writes rppd without EXTBlock (111/0), which the kit's decks need
# to see a resistor. It goes 0.18 um round the resistor's body (PolyRes)
# and heads (GatPoly), merged across the array.
import pya

POLY, RESISTOR, EXTBLOCK = (5, 0), (128, 0), (111, 0)
MARGIN = 0.18
MERGE = 0.5

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
unit = layout.dbu


def region(pair):
    return pya.Region(top.begin_shapes_rec(layout.layer(*pair)))


bodies = (region(POLY) + region(RESISTOR)).merged().interacting(region(RESISTOR))
if bodies.is_empty():
    raise SystemExit(f"{gds}: no rppd found")
block = bodies.sized(round((MARGIN + MERGE) / unit)).sized(-round(MERGE / unit))
top.shapes(layout.layer(*EXTBLOCK)).insert(block | region(EXTBLOCK))
layout.write(gds)
