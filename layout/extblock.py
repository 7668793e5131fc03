# The kit's Magic leaves EXTBlock (111/0) out of rppd, so we add it over each
# resistor's poly heads and body (PolyRes, 128/0), grown by 0.18 um as in the
# kit's own output rules.
import pya

layout = pya.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        resistor = pya.Region(cell.shapes(poly)) + pya.Region(cell.shapes(body))
        cell.shapes(block).insert(resistor.merged().sized(grow))
layout.write(gds)
