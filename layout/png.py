# ----------------------------------------------------------------------
# png.py    picture of the CSA layout for the datasheet
# ----------------------------------------------------------------------

# Run as klayout -zz -r layout/png.py -rd gds=FILE -rd png=FILE. Layers
# take the kit's colours and fill patterns; layers under metal 1 and the
# metal stack up to metal 4 are shown.

import os
import sys

import pya

layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
shown = {"nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "li1.drawing",
         "met1.drawing", "met2.drawing", "met3.drawing", "capm.drawing", "met4.drawing"}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_file)
view.max_hier()

# kit layer names are "name.purpose - layer/datatype"
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current().dup()
    name = properties.source_name if properties.source_name else properties.name
    properties.visible = any(name.startswith(layer) for layer in shown)
    view.set_layer_properties(iterator, properties)
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
if not view.save_image_with_options(png, 1400, 620, 0, 0, 0, pya.DBox(), False):
    sys.exit("error: no picture written")
