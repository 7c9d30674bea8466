# Add EXTBlock over every rppd that Magic wrote, since its GDS output leaves that layer out.
# Run as: klayout -b -r layout/extblock.py -rd gds=build/layout/CELL.gds
import pya

layout = pya.Layout()
layout.read(gds)  # noqa: F821 (set by klayout -rd)
top = layout.top_cell()
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))

# the body with its heads, grown as the kit's own rppd is, and gaps under 0.31 um closed
block = (poly | body).merged().interacting(body).sized(180).sized(155).sized(-155)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)  # noqa: F821
