"""Picture of a drawn cell for the documents, in the kit's layer colours."""

import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
parser.add_argument("--height", type=int, help="default: the cell's own aspect ratio, 300 to 900 pixels")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# a little margin round the cell's own proportions
box = view.cellview(0).layout().top_cell().dbbox()
height = args.height or min(900, max(300, round(args.width * box.height() / box.width() * 1.05)))
view.save_image(args.png, args.width, height)
