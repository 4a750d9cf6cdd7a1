"""Draws docs/img/rx_fe_layout.png from build/gds/rx_fe.gds with the kit's layer colours.

Run from the project root after layout/rx_fe.py: $PYTHON_EXE layout/plot_rx_fe.py
"""
import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
GDS = "build/gds/rx_fe.gds"
PNG = sys.argv[1] if len(sys.argv) > 1 else "docs/img/rx_fe_layout.png"

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(PNG, 900, 760)
print(PNG)
