# generated output: make layout-plot renders doc/plots/malsen_ota_layout.png from the drawn gds
import os

import pya

gds = globals().get("gds", "build/layout/malsen_ota.gds")
png = globals().get("png", "doc/plots/malsen_ota_layout.png")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 700, 700)
