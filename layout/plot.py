# Core layout plot

import os
import sys

import klayout.lay as lay

GDS = "build/layout/core.gds"
OUTPUT = "doc/core_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Show the layers that tell the floorplan, and hide implants and markers
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0),
         (128, 0)}

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing: run make layout first")

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(PROPERTIES)
view.max_hier()

# hide what the floorplan does not need
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.zoom_fit()
view.save_image_with_options(OUTPUT, 900, 950, 0, 0, 0, view.box(), False)
print(f"wrote {OUTPUT}")
