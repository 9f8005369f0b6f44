# Equaliser layout picture
# Generates doc/plots/rx_eq_layout.png from build/layout/rx_eq.gds (make layout-png).

import os
import sys

import pya

gds = globals().get("gds", "build/layout/rx_eq.gds")
png = globals().get("png", "doc/plots/rx_eq_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(gds):
    sys.exit(f"layout-png: no {gds}; run make layout first")

# Show every level with the kit's colours
print(f"layout-png: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Write a wide, small picture
width = 1600
box = view.active_cellview().layout().top_cell().dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"layout-png: wrote {png} ({width} x {height}, {os.path.getsize(png)} bytes)")
