# Generates layout/pudrix_gm.png from the built GDS; run through `make layout-png`.
import os

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 320, 1120, 0, 0, 0, pya.DBox(), False)
