import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)

# Magic leaves EXTBlock off its rppd cells, and the kit's decks need it over the whole pSD area.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(*PSD)
extblock = layout.layer(*EXTBLOCK)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region(cell.shapes(psd))
        cell.shapes(extblock).insert(region.merged())
layout.write(path)
