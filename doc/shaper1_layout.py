# ------------------------------------------------------------------------------
# shaper1_layout.py  Picture of the drawn first shaping stage
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE doc/shaper1_layout.py [GDS] [PNG], from the project root,
# after make gds.

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/shaper1.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/shaper1_layout.png"
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Tall cell: a narrow image keeps the file small.
view.save_image(png, 420, 1200)
print(f"wrote {png}")
