import os

import pya

gds = os.environ.get("GDS", "build/layout/pe_core.gds")
png = os.environ.get("PNG", "doc/pe_core_layout.png")
size = int(os.environ.get("SIZE", "900"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, size, size)
