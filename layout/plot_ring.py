#!/usr/bin/env python3
# Ring core layout plot: writes doc/img/layout_ring.png from build/gds/ring.gds
import os

import klayout.lay as lay

GDS = "build/gds/ring.gds"
PNG = "doc/img/layout_ring.png"

# find the kit's layer colours
if "PDK_ROOT" not in os.environ:
    raise SystemExit("plot_ring: PDK_ROOT is not set")
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.exists(LYP):
    raise SystemExit(f"plot_ring: no layer properties at {LYP}")

# load the cell with the kit's layer colours
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()

# write a small image
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 900, 1100)
print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
