# Picture of the drawn core for the datasheet
# Run: $PYTHON_EXE layout/plot.py build/gds/int_core.gds doc/img/int_core.png

import os
import sys
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
frame = view.active_cellview().cell.dbbox()
width = 1600
view.save_image(target, width, int(width * frame.height() / frame.width()) + 60)
