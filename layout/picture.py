# ------------------------------------------------------------------------------
# picture.py  PNG picture of a drawn cell
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/picture.py GDS PNG WIDTH HEIGHT

import os
import sys

import klayout.db as db
import klayout.lay as lay

SCALE_UM = 10.0
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)


# A 10 um bar on Metal1 below the cell, drawn into the picture's copy only
def add_scale_bar(layout):
    top = layout.top_cell()
    box = top.dbbox()
    length = SCALE_UM
    height = max(box.height(), box.width()) / 150.0
    x = box.left
    y = box.bottom - 4.0 * height
    bar = db.DBox(x, y - height, x + length, y)
    top.shapes(layout.layer(*METAL1)).insert(bar)
    text = db.DText(f"{SCALE_UM:g} um", x + length + height, y - height / 2.0)
    top.shapes(layout.layer(*METAL1_TEXT)).insert(text)


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: picture.py GDS PNG WIDTH HEIGHT")
    gds, png, width, height = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
    if not os.path.isfile(gds):
        sys.exit(f"picture.py: no GDS at {gds}")
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    layout = db.Layout()
    layout.read(gds)
    add_scale_bar(layout)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.show_layout(layout, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"picture.py: wrote {png}")


if __name__ == "__main__":
    main()
