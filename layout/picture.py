import os
import sys

import klayout.lay as lay

# Written by `make picture` from the GDS that `make layout` builds.
gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

# The generators' cell boundaries (189/4) would frame every device.
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.source_layer == 189 and properties.source_datatype == 4:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 700, 1000)
