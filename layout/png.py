# KOKUM core picture

import os
import sys

import pya

source = globals().get("source", "build/gds/kokum_core.gds")
output = globals().get("output", "doc/kokum_core.png")
size = int(globals().get("size", "700"))
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.exists(source):
    sys.exit(f"png: no layout {source} (run make layout)")

# Draw every level flat on white
view = pya.LayoutView()
view.load_layout(source, True)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layout = view.cellview(0).layout()
view.select_cell(layout.cell("kokum_core").cell_index(), 0)
view.max_hier()
view.zoom_fit()

# Scale the picture to the cell's aspect
box = layout.cell("kokum_core").dbbox()
width = max(1, int(size * box.width() / max(box.width(), box.height())))
height = max(1, int(size * box.height() / max(box.width(), box.height())))
view.save_image(output, width, height)
print(f"png: wrote {output}, {width} x {height} px, {os.path.getsize(output) // 1024} kB")
