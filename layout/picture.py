# ------------------------------------------------------------------------------
# picture.py  PNG picture of a drawn cell
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/picture.py GDS PNG WIDTH HEIGHT

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: picture.py GDS PNG WIDTH HEIGHT")
    gds, png, width, height = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
    if not os.path.isfile(gds):
        sys.exit(f"picture.py: no GDS at {gds}")
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"picture.py: wrote {png}")


if __name__ == "__main__":
    main()
