import os

import pya

# Run as: klayout -zz -r layout/picture.py -rd input=build/gds/core.gds -rd output=doc/core.png -rd commit=COMMIT

view = pya.LayoutView()
view.load_layout(input, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("ruler-color", "#000000")
view.max_hier()

# Only the drawn layers that carry the design are shown, so that the marker layers of the PCells
# do not hide the wiring.
# The MIM layer alone stands for the capacitors, since their plates on Metal5 and TopMetal1 would cover the
# devices beneath them.
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0), (30, 25), (10, 25),
         (36, 0), (189, 4)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if not properties.has_children():
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        view.set_layer_properties(layer, properties)
    layer.next()

# scale bar of 10 um below the cell, and the commit that drew it
cell = view.cellview(0).cell
layout = view.cellview(0).layout()
box = cell.dbbox_per_layer(layout.layer(189, 4))
bar = pya.Annotation()
bar.p1 = pya.DPoint(box.left, box.bottom - 2.0)
bar.p2 = pya.DPoint(box.left + 10.0, box.bottom - 2.0)
bar.style = pya.Annotation.StyleRuler
bar.fmt = "10 um"
view.insert_annotation(bar)

note = pya.Annotation()
note.p1 = pya.DPoint(box.left, box.bottom - 5.0)
note.p2 = pya.DPoint(box.left, box.bottom - 5.0)
note.style = pya.Annotation.StyleLine
note.fmt = f"{cell.name}, {box.width():.2f} um by {box.height():.2f} um, drawn by commit {commit}"
view.insert_annotation(note)

view.zoom_box(pya.DBox(box.left - 14.0, box.bottom - 8.0, box.right + 14.0, box.top + 2.0))
view.save_image_with_options(output, 700, 2000, 0, 0, 0, pya.DBox(), False)
