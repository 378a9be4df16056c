import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [  # layer, datatype, colour, dither pattern
    (31, 0, 0x9ad0ff, 2), (1, 0, 0x2ca02c, 0), (14, 0, 0xffbf00, 2), (5, 0, 0xd62728, 0), (128, 0, 0x8c564b, 0),
    (6, 0, 0x000000, 0), (8, 0, 0x1f77b4, 5), (10, 0, 0x9467bd, 6), (30, 0, 0x17becf, 7), (50, 0, 0xe377c2, 8),
    (67, 0, 0x7f7f7f, 9), (36, 0, 0xbcbd22, 10), (126, 0, 0xff7f0e, 11), (134, 0, 0x8c564b, 12),
]


def main(argv):
    if len(argv) < 3:
        print("usage: plot_layout.py LAYOUT.gds OUT.png [left bottom right top]", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(argv[1], True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    for number in (8, 10, 30, 50, 67):
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/25@1"
        node.frame_color = 0x000000
        view.insert_layer(view.end_layers(), node)
    if len(argv) == 7:
        box = db.DBox(*map(float, argv[3:7]))
    else:
        box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(box.width() / 50, box.height() / 50))
    view.save_image(argv[2], 1400, max(200, round(1400 * box.height() / box.width())))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
