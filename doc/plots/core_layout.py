# Core layout picture

import os
import sys

import pya

gds = os.environ.get("GDS", "build/gds/core.gds")
png = os.environ.get("PNG", "doc/plots/core_layout.png")
width = int(os.environ.get("WIDTH", "1000"))
props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Open the layout with the PDK's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Write the picture at the layout's own aspect ratio
box = view.cellview(0).layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height}) from {gds}")
sys.exit(0)
