import os

import pya

# Run as: klayout -zz -r layout/picture.py -rd input=build/gds/core.gds -rd output=doc/core.png

view = pya.LayoutView()
view.load_layout(input, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Only the drawn layers that carry the design are shown, so that the marker layers of the PCells
# do not hide the wiring.
# The MIM layer alone stands for the capacitors, since their plates on Metal5 and TopMetal1 would cover the
# first stage beneath them.
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0), (30, 25), (36, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if not properties.has_children():
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        view.set_layer_properties(layer, properties)
    layer.next()

view.save_image_with_options(output, 600, 1800, 0, 0, 0, pya.DBox(), False)
