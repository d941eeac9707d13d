#!/usr/bin/env python3
"""docs/pt_cmp_layout.png from the drawn comparator core, with the kit's layer colours.

Usage: $PYTHON_EXE docs/pt_cmp_layout.py [GDS] [PNG] [WIDTH_PX]
       (default build/gds/pt_cmp.gds, docs/pt_cmp_layout.png, 1600)
Needs KLayout's Python module (klayout.lay); the layer colours come from the kit's .lyp.
"""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pt_cmp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/pt_cmp_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = max(200, int(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"{png}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")
