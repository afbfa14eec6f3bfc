# =============================================================================
# col_amp_png.py: generates doc/col_amp_layout.png from the col_amp GDS
# =============================================================================
# Run by "make layout-png" under KLayout's Python ($PYTHON_EXE).

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/col_amp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/col_amp_layout.png"

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 520)
