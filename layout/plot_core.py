# ==============================================================================
# plot_core.py  Picture of the drawn core for the README and the datasheet
# ==============================================================================
# Generates doc/sb_core_layout.png from the GDS that layout/sb_core.py writes:
#
#     python layout/plot_core.py build/layout/sb_core.gds doc/sb_core_layout.png
#
# Only the layers that show the floorplan are drawn: wells, Activ, poly, the
# rhigh bodies and Metal1 to Metal4. Text is hidden.
# ==============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, colour, dither pattern)
LAYERS = [
    (31, 0, 0xb0b0e0, 5),    # NWell
    (1, 0, 0x40a040, 0),     # Activ
    (5, 0, 0xd03030, 0),     # GatPoly
    (128, 0, 0xe08020, 0),   # PolyRes, the rhigh bodies
    (8, 0, 0x3050f0, 2),     # Metal1
    (10, 0, 0x909090, 3),    # Metal2
    (30, 0, 0xc8c820, 4),    # Metal3
    (50, 0, 0xc040c0, 8),    # Metal4
]
WIDTH = 520              # pixels; the height follows the core's aspect


def main():
    gds, png = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())

    view = lay.LayoutView()
    view.load_layout(gds)
    view.clear_layers()
    for layer, datatype, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@1" % (layer, datatype)
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image_with_options(png, WIDTH, height, 1, 2, 0,
                                 box.enlarged(2.0, 2.0), False)
    print("plot_core.py: wrote %s, %d x %d pixels" % (png, WIDTH, height))


if __name__ == "__main__":
    main()
