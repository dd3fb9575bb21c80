# Picture of the routed logic, run as: klayout -zz -rd gds=GDS -rd out=PNG -r flow/layout_plot.py
import os

import pya

platform = os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "KLayout")

# M2 to M7 and the cell outlines, so the routing shows over the cells' own layers
shown = {20, 30, 40, 50, 60, 70, 100}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(platform, "asap7.lyp"))
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = properties.source_layer in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.max_hier()
view.zoom_fit()
view.save_image(out, 900, 900)
