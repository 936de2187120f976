import os
import sys

import pya

gds, png = sys.argv[1], sys.argv[2]
properties = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide implants and markers so that the devices and their wiring stay legible
hidden = {1, 5, 6, 8, 10, 19, 29, 30, 49, 50, 66, 67, 125, 126, 128, 36, 129, 33}
for node in view.each_layer():
    node.visible = node.source_layer in hidden and node.source_datatype in (0, 25)

view.zoom_fit()
view.save_image(png, 900, 1000)
