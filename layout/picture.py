# generates doc/layout-csa.png from build/layout/csa.gds, run by make layout-picture
import os

import pya

view = pya.LayoutView()
view.load_layout("build/layout/csa.gds", "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image("doc/layout-csa.png", 900, 680)
