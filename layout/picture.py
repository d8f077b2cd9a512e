"""Picture of the core layout for doc/core_layout.png, drawn by KLayout with the kit's layer colours.

Run from $PYTHON_EXE: picture.py CORE.gds OUT.png [WIDTH HEIGHT]
"""

import os
import sys

import klayout.lay as lay

gds, out = sys.argv[1:3]
width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) > 4 else (1600, 1000)

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(out, width, height)
