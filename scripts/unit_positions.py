# Instance centres of the drawn array
#
# Usage: $PYTHON_EXE scripts/unit_positions.py LAYOUT.gds [TOPCELL]
# Prints one line an instance: name, cell, centre x and y in um.

import sys

import klayout.db as db

path = sys.argv[1]
top_name = sys.argv[2] if len(sys.argv) > 2 else "rdac_array"

layout = db.Layout()
layout.read(path)
top = layout.cell(top_name)
if top is None:
    sys.exit(f"unit_positions: {path} has no cell {top_name}")

# Magic keeps each instance name as GDS property 61
for instance in top.each_inst():
    name = instance.property(61)
    if name is None:
        sys.exit(f"unit_positions: an instance of {instance.cell.name} in {path} has no name")
    centre = instance.dbbox().center()
    print(f"{name} {instance.cell.name} {centre.x:.4f} {centre.y:.4f}")
