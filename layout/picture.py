#!/usr/bin/env python3
# Core layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/yelmon_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Show diffusion, poly, wells and the first three metals with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
shown = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (14, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.max_hier()
view.zoom_fit()

# Write a small picture for the datasheet
view.save_image(PNG, 560, 1000)
print(f"wrote {PNG}")
