# Picture of the drawn DAC array for the design note. Python, because KLayout's renderer is reached
# through its own scripting (Tcl is not among its languages).
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()

# the wells and implants hide the devices at this scale
hidden = {"NWell", "pSD", "nSD", "Substrate", "TopMetal1", "Cont"}
for layer in view.each_layer():
    if any(layer.name.startswith(name) for name in hidden):
        layer.visible = False

view.zoom_fit()
view.save_image(png, 1100, 430)
