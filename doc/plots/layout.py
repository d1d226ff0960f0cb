import sys

import klayout.lay as lay

# LAYERS SHOWN: (layer, datatype, name, colour, dither pattern)
SHOWN = [
    (64, 20, "nwell", 0x7f7f7f, 2),
    (65, 20, "diff", 0x00cc66, 5),
    (65, 44, "tap", 0x00994c, 5),
    (66, 20, "poly", 0xff3333, 9),
    (66, 13, "poly resistor", 0xffb000, 1),
    (67, 20, "li", 0x99ccff, 3),
    (68, 20, "met1", 0x3366ff, 10),
    (69, 20, "met2", 0xcc33ff, 11),
    (70, 20, "met3", 0x00cccc, 12),
    (71, 20, "met4", 0xffff66, 13),
    (72, 20, "met5", 0xff6600, 14),
    (89, 44, "capm", 0xff99cc, 2),
]


def main(gds, png, width=900, height=620):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for number, datatype, name, colour, dither in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
