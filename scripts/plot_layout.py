import argparse

import klayout.db as db
import klayout.lay as lay

# SKY130 layers drawn, bottom to top: layer, datatype, colour, dither pattern and name
LAYERS = [
    (65, 20, 0x4caf50, 5, "diff"),
    (65, 44, 0x8bc34a, 5, "tap"),
    (66, 20, 0xe53935, 9, "poly"),
    (86, 20, 0xffb300, 3, "rpm"),
    (67, 20, 0x9c27b0, 7, "li1"),
    (68, 20, 0x1e88e5, 1, "met1"),
    (69, 20, 0xd81b60, 1, "met2"),
    (70, 20, 0x00acc1, 1, "met3"),
    (89, 44, 0x6d4c41, 2, "capm"),
    (71, 20, 0x7cb342, 1, "met4"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    bounds = top.dbbox()
    height = round(args.width * bounds.height() / bounds.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    index = view.show_layout(layout, False)
    view.max_hier()
    for number, datatype, colour, pattern, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    labels = lay.LayerPropertiesNode()
    labels.source = f"70/5@{index + 1}"
    labels.frame_color = 0x000000
    view.insert_layer(view.end_layers(), labels)
    view.zoom_box(bounds.enlarged(2, 2))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
