# runs in KLayout: `$PYTHON_EXE tools/plot_layout.py GDS PNG` or
# `klayout -zz -r tools/plot_layout.py -rd gds=GDS -rd png=PNG`
import os
import sys

import pya

gds = globals().get("gds") or sys.argv[1]
png = globals().get("png") or sys.argv[2]
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(kit, "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = 900
width = int(height * box.width() / box.height())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
