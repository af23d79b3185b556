"""Small PNG of a GDS layout for the documents: python3 picture.py GDS PNG [WIDTH]"""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour and pattern, drawn from the bottom up
STYLE = [
    ((1, 0), 0x40a040, 1),     # Activ
    ((5, 0), 0xd03030, 1),     # GatPoly
    ((8, 0), 0x3050d0, 5),     # Metal1
    ((10, 0), 0xc0a000, 5),    # Metal2
    ((30, 0), 0x20a0a0, 5),    # Metal3
    ((50, 0), 0xa040c0, 5),    # Metal4
    ((67, 0), 0x808080, 5),    # Metal5
    ((36, 0), 0xe07020, 9),    # MIM
    ((126, 0), 0x2060a0, 9),   # TopMetal1
    ((134, 0), 0xc03060, 9),   # TopMetal2
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.max_hier()
    for (layer, datatype), colour, pattern in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: picture.py GDS PNG [WIDTH]")
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:4]))
