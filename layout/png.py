# Writes doc/core_layout.png from build/gds/core.gds: make layout-png

import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

view = lay.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "core.gds"), 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()

# Fills and markers hide the wiring at this scale
hidden = {(40, 0), (51, 0), (52, 0), (63, 0), (111, 0), (128, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden or layer.source_datatype == 25:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "core_layout.png"), 1400, 640)
