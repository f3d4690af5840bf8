import sys

import klayout.db as db

# Magic writes rhigh without nSD and EXTBlock, which the kit's rules need to
# recognise the device. Both are added over the resistor's own pSD.
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

layout = db.Layout()
layout.read(sys.argv[1])
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    region = db.Region(cell.shapes(layout.layer(*PSD)))
    cell.shapes(layout.layer(*NSD)).insert(region)
    cell.shapes(layout.layer(*EXTBLOCK)).insert(region)
layout.write(sys.argv[1])
