"""A picture of a drawn cell, with the kit's layer colours: $PYTHON_EXE layout/png.py CELL.gds OUT.png [WIDTH]."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
box = view.box()
view.save_image(png, width, int(width * box.height() / box.width()))
