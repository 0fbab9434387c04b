"""Writes a PNG of a GDS in the kit's layer colours: python3 layout/plot.py GDS PNG"""

import os
import sys

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 900)
