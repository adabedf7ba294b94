"""Generates doc/detcore_layout.png from build/layout/detcore.gds (make layout)."""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/detcore.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/detcore_layout.png"

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(png, 700, 1400)
