"""Renders doc/core_layout.png from build/layout/core.gds with KLayout: $PYTHON_EXE layout/render.py"""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# wells, active, poly, metals and the MIM layer only, so the rows and the channel stay readable
shown = {(64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
for item in view.each_layer():
    item.visible = (item.source_layer, item.source_datatype) in shown
view.save_image(png, 1600, 700)
