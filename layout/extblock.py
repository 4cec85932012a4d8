import sys

import klayout.db as db

# Magic writes rppd without the EXTBlock layer that the kit's decks expect over the resistor poly
source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).merged().sized(180)
        # one block over both resistors, to avoid a notch between them
        region = region.sized(300).sized(-300)
        cell.shapes(extblock).insert(region.merged())
layout.write(target)
