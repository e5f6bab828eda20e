# usage: $PYTHON_EXE scripts/layout_png.py GDS PNG
# Renders the drawn core with KLayout's layer colours from the kit, for the README. It is
# Python because KLayout's renderer has no Tcl interface.
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 440)
