# Layout plot

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
OUTPUT = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
WIDTH = int(sys.argv[3]) if len(sys.argv) > 3 else 900
HEIGHT = int(sys.argv[4]) if len(sys.argv) > 4 else 950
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
view.save_image_with_options(OUTPUT, WIDTH, HEIGHT, 0, 0, 0, view.box(), False)
print(f"wrote {OUTPUT}")
