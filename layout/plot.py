# Layout plot

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
OUTPUT = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
LONGEST = int(sys.argv[3]) if len(sys.argv) > 3 else 950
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

# fit the image to the cell's own aspect
box = view.cellview(0).cell.dbbox().enlarged(4.0, 4.0)
scale = LONGEST / max(box.width(), box.height())
width, height = round(box.width() * scale), round(box.height() * scale)
view.save_image_with_options(OUTPUT, width, height, 0, 0, 0, box, False)
print(f"wrote {OUTPUT}")
