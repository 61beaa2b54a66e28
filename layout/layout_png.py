# Core layout picture

# Generated: doc/layout_core.png is written by this script (make layout-png).
import os
import pya

gds = os.environ.get("GDS", "build/layout/tafslope_core.gds")
png = os.environ.get("PNG", "doc/layout_core.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the core with the kit's layer colours
print(f"layout-png: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Write a small picture
view.save_image(png, 1000, 520)
print(f"layout-png: wrote {png}")
