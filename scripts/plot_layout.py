"""Plot of the bitcell layout.

Usage: klayout -zz -r scripts/plot_layout.py [-rd gds=build/gds/palcap_cell.gds] [-rd png=doc/palcap_cell_layout.png]
       [-rd text=false] [-rd size=520x700]
"""

import os

import pya

gds = globals().get("gds", "build/gds/palcap_cell.gds")
png = globals().get("png", "doc/palcap_cell_layout.png")
text = globals().get("text", "true")
width, height = (int(side) for side in globals().get("size", "520x700").split("x"))
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# load the cell with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", text)

# hide the implant and marker layers, which only cover the others
hidden = {(93, 44), (94, 20), (95, 20), (64, 20)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()

# write a small image of the whole cell
view.zoom_fit()
view.save_image(png, width, height)
print(f"plot_layout: wrote {png}")
