# ------------------------------------------------------------------------------
# rgc_pair_layout.py  Picture of the drawn RGC pair
# ------------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------- layer colours

LAYERS = [
    ((1, 0),   0x80c080, "Activ"),
    ((5, 0),   0xd04040, "GatPoly"),
    ((128, 0), 0xff9000, "PolyRes"),
    ((31, 0),  0xc0c0ff, "NWell"),
    ((8, 0),   0x4060ff, "Metal1"),
    ((10, 0),  0xb040ff, "Metal2"),
    ((30, 0),  0x00b0b0, "Metal3"),
    ((50, 0),  0xc0a000, "Metal4"),
    ((67, 0),  0x808080, "Metal5"),
    ((36, 0),  0xff60a0, "MIM"),
    ((126, 0), 0x603000, "TopMetal1"),
]

WIDTH  = 900
HEIGHT = 900


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rgc_pair.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/rgc_pair_layout.png"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()

    layout = view.cellview(index).layout()
    for (layer, datatype), colour, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if layer in (67, 126, 36) else 2
        view.insert_layer(view.end_layers(), node)

    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
