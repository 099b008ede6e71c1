"""Layout picture of a drawn cell"""
import os
import sys

import klayout.db
import klayout.lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/iref_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
layer_props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Render the whole hierarchy in the kit's colours
print(f"layout_png: reading {gds}")
view = klayout.lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 600)
print(f"layout_png: wrote {png}, {os.path.getsize(png) // 1024} kB")
