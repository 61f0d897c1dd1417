# =============================================================================
# extblock.py  Adds EXTBlock over the line's rppd resistors
# =============================================================================
# Run as: klayout -zz -r layout/extblock.py -rd gds=GDS
# Magic writes rppd without EXTBlock (111/0), which the kit's LVS needs to
# tell the resistor from gate poly. It is drawn as the kit's PCell draws it:
# the body and 0.20 um to each side (Sal.c), the heads and 0.18 um round
# them (Rppd.b).

import pya

GATPOLY  = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)

gds = globals().get("gds")
if not gds:
    raise SystemExit("extblock: give -rd gds=FILE")

layout = pya.Layout()
layout.read(gds)
dbu = layout.dbu
poly = layout.layer(*GATPOLY)
body = layout.layer(*POLYRES)
block = layout.layer(*EXTBLOCK)

count = 0
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(body))
    if bodies.is_empty():
        continue
    heads = pya.Region(cell.shapes(poly)).interacting(bodies.sized(1))
    region = (heads + bodies).merged().sized(round(0.18 / dbu))
    region += bodies.sized(round(0.20 / dbu), 0)
    cell.shapes(block).insert(region.merged())
    count += bodies.count()

layout.write(gds)
print(f"extblock: {count} resistor bodies in {gds}")
