# Magic writes rppd without EXTBlock; it is drawn here over the pSD of each resistor cell
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty():
        continue
    region = db.Region(cell.shapes(psd)).merged()
    cell.shapes(extblock).insert(region)
    print(f"{cell.name}: EXTBlock over {region.count()} pSD shapes")

layout.write(path)
