#!/usr/bin/env python3
"""Renders a built GDS to a PNG with the kit's KLayout layer colours. Writes a generated file:

    $PYTHON_EXE layout/plot.py build/gds/mgs_comp.gds docs/layout_mgs_comp.png [WIDTH_PX]

Needs KLayout's Python module ($PYTHON_EXE has it); the GDS comes from layout/core.py.
"""
import os
import sys

import klayout.lay as lay

if len(sys.argv) < 3:
    sys.exit(__doc__)
gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
box = view.active_cellview().cell.dbbox().enlarged(0.3, 0.3)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
