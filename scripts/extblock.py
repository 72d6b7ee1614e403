# EXTBlock over the rppd bodies
#
# Usage: $PYTHON_EXE scripts/extblock.py INPUT.gds OUTPUT.gds

import sys

import klayout.db as db

POLY_RES = (128, 0)
GAT_POLY = (5, 0)
EXT_BLOCK = (111, 0)
GROWTH_UM = 0.18

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
poly_res = layout.layer(*POLY_RES)
gat_poly = layout.layer(*GAT_POLY)
ext_block = layout.layer(*EXT_BLOCK)
grow = int(round(GROWTH_UM / layout.dbu))

# Cover each cell's PolyRes and the poly heads that touch it, where Magic left it out
count = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(poly_res))
    if bodies.is_empty() or not cell.shapes(ext_block).is_empty():
        continue
    heads = db.Region(cell.shapes(gat_poly)).interacting(bodies)
    cover = (bodies + heads).merged().sized(grow)
    cell.shapes(ext_block).insert(cover)
    count += 1
    print(f"extblock: {cell.name}: {cover.count()} shapes")

if count == 0:
    sys.exit("extblock: no cell holds PolyRes without EXTBlock")
layout.write(target)
print(f"extblock: wrote {target}")
