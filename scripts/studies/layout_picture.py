# Picture of the drawn array for the documents, through KLayout's own viewer.
# Usage: klayout -zz -rd gds=build/layout/array.gds -rd png=doc/array.png -r scripts/studies/layout_picture.py

import os
import pya

SHOWN = {  # GDS layer and datatype of the layers drawn, bottom to top
    (64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (66, 44),
    (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20),
}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if not node.has_children():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
    layers.next()

view.zoom_fit()
view.save_image(png, 1500, 600)
