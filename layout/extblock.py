# Add EXTBlock over every rppd and rhigh that Magic wrote, and nSD over every rhigh, since its GDS
# output leaves those layers out.
# Run as: klayout -b -r layout/extblock.py -rd gds=build/layout/CELL.gds
import pya

layout = pya.Layout()
layout.read(gds)  # noqa: F821 (set by klayout -rd)
top = layout.top_cell()
poly_layer = layout.layer(5, 0)
body_layer = layout.layer(128, 0)
poly = pya.Region(top.begin_shapes_rec(poly_layer))
body = pya.Region(top.begin_shapes_rec(body_layer))

# the body with its heads, grown as the kit's own rppd is, and gaps under 0.31 um closed
block = (poly | body).merged().interacting(body).sized(180).sized(155).sized(-155)
top.shapes(layout.layer(111, 0)).insert(block)


# Magic writes rhigh with exactly the layers of rppd, so we find it by the generator's cell name.
def rhigh_shapes(layer):
    shapes = top.begin_shapes_rec(layer)
    shapes.unselect_all_cells()
    shapes.select_cells("rhigh_*")
    return pya.Region(shapes)


rhigh_body = rhigh_shapes(body_layer)
if not rhigh_body.is_empty():
    doped = (rhigh_shapes(poly_layer) | rhigh_body).merged().interacting(rhigh_body).sized(180)
    top.shapes(layout.layer(7, 0)).insert(doped.sized(155).sized(-155))
layout.write(gds)  # noqa: F821
