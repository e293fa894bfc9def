"""Render a GDS cell to a PNG with KLayout, headless."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layer/datatype, colour and fill pattern index (0 solid, 1 hollow)
LAYERS = [
    ((64, 20), "#c8e6ff", 1, "nwell"),
    ((65, 20), "#3cb44b", 0, "diff"),
    ((65, 44), "#3cb44b", 0, "tap"),
    ((66, 20), "#e6194b", 0, "poly"),
    ((67, 20), "#911eb4", 0, "li1"),
    ((68, 20), "#4363d8", 0, "met1"),
    ((69, 20), "#f58231", 0, "met2"),
    ((70, 20), "#9a6324", 0, "met3"),
    ((71, 20), "#808000", 0, "met4"),
    ((89, 44), "#ff00ff", 1, "capm"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=1000)
    options = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(options.gds)
    top = layout.cell(options.cell) if options.cell else layout.top_cell()
    if top is None:
        print(f"render: no cell {options.cell} in {options.gds}", file=sys.stderr)
        return 1
    box = top.dbbox()
    if box.empty():
        print(f"render: cell {top.name} is empty", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(options.gds, True)
    view.active_cellview().cell = top
    view.clear_layers()
    for (layer, datatype), colour, pattern, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))
    height = round(options.width * box.height() / box.width())
    view.save_image(options.png, options.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
