"""Picture of the routed tm_ctrl for doc/logic.md: the flow's GDS with the kit's
KLayout layer colours, all levels shown, 480 x 480 pixels.

    $PYTHON_EXE flow/layout_png.py GDS PNG      (make logic-png)
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 480, 480)
