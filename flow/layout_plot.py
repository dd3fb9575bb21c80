# Picture of the routed logic, run as: klayout -zz -rd gds=GDS -rd out=PNG -r flow/layout_plot.py
import os

import pya

platform = os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "KLayout")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(platform, "asap7.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

view.save_image(out, 900, 900)
