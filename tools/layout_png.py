# run as: klayout -zz -r tools/layout_png.py -rd gds=LAYOUT.gds -rd out=PICTURE.png [-rd size=WIDTHxHEIGHT]
import os

import pya

width, height = (int(side) for side in globals().get("size", "800x1100").split("x"))
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# markers, fill and label purposes crowd a small picture
hidden = {"40", "189", "63", "111", "129", "44", "14", "52", "32"}
item = view.begin_layers()
while not item.at_end():
    properties = item.current()
    if properties.source_layer >= 0 and (str(properties.source_layer) in hidden or properties.source_datatype != 0):
        properties.visible = False
        view.set_layer_properties(item, properties)
    item.next()

view.zoom_fit()
view.save_image_with_options(out, width, height, 0, 0, 0, pya.DBox(), False)
