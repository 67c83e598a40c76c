"""Render the integrator1 core GDS to a PNG."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
if not os.path.exists(gds):
    sys.exit(f"{gds} not found: run make layout first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 700)
print(f"wrote {png}")
