# Magic writes the kit's rppd without its EXTBlock (111/0), which the kit's
# LVS needs to see a resistor, so it is added here over each resistor body.
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        body = db.Region()
        for number in (5, 52, 128):
            body += db.Region(cell.shapes(layout.layer(number, 0)))
        cell.shapes(extblock).insert(db.Region(body.bbox()).sized(180))
layout.write(sys.argv[1])
