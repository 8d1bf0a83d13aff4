import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour, stipple index
LAYERS = [
    ((64, 20), 0xB0D0B0, 0x60A060, 1),   # nwell
    ((65, 20), 0x40C040, 0x208020, 0),   # diff
    ((66, 20), 0xE04040, 0xA02020, 0),   # poly
    ((66, 13), 0xE08080, 0xA04040, 2),   # poly resistor
    ((67, 20), 0x9060C0, 0x603090, 2),   # li
    ((68, 20), 0x4070E0, 0x2040A0, 3),   # met1
    ((69, 20), 0xE0A000, 0xA07000, 4),   # met2
    ((70, 20), 0x30B0B0, 0x208080, 5),   # met3
    ((89, 44), 0xC0C0C0, 0x808080, 6),   # capm
    ((71, 20), 0xC040C0, 0x802080, 7),   # met4
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--no-labels", action="store_true")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("drawing-workers", "0")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false" if args.no_labels else "true")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    view.max_hier()

    for (layer, datatype), fill, frame, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    box = view.cellview(index).cell.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    if height > 4 * args.width:
        height = 4 * args.width
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
