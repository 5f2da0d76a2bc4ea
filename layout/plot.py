# Layout picture
#
# Run as: klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
# (-rd width=N sets the picture's width in pixels, 1400 unless given)
# KLayout's scripting is Python or Ruby, so this one script is not Tcl.

import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png or not os.path.exists(gds):
    sys.stderr.write("plot: give -rd gds=LAYOUT.gds -rd png=OUT.png with an existing layout\n")
    sys.exit(1)

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# Keep the picture small for the repository, in the layout's proportions
box = view.active_cellview().cell.dbbox()
width = int(globals().get("width", "1400"))
height = int(width * box.height() / box.width()) + 40
view.save_image(png, width, height)
print("plot: wrote " + png)
