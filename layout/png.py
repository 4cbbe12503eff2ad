"""A small PNG of a GDS, drawn with the kit's layer colours: python3 layout/png.py IN.gds CELL OUT.png [width]."""

import os
import sys

import klayout.lay as lay

gds, cell, out = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 900
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.active_cellview().set_cell_name(cell)
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image_with_options(out, width, height, 1, 1, 0, box, False)
print(f"wrote {out}: {width} x {height} px")
