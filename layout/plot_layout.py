#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 drawing layers, bottom to top
LAYERS = [
    ("nwell", 64, 20, "#9a9a40"),
    ("diff", 65, 20, "#30a030"),
    ("tap", 65, 44, "#60c060"),
    ("poly", 66, 20, "#d03030"),
    ("li1", 67, 20, "#a060d0"),
    ("met1", 68, 20, "#4070e0"),
    ("met2", 69, 20, "#e0a020"),
    ("met3", 70, 20, "#30c0c0"),
    ("capm", 89, 44, "#e060a0"),
    ("met4", 71, 20, "#808080"),
]


def fail(message):
    print(f"plot_layout: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a GDS top cell with the SKY130 drawing layers.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        fail(f"{args.gds} does not exist")

    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{args.gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    box = top.dbbox()
    if box.empty():
        fail(f"top cell {top.name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, color in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 1 if name == "met4" else 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_box(box.enlarged(2, 2))
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.out, args.width, height)
    if not os.path.isfile(args.out):
        fail(f"{args.out} was not written")


if __name__ == "__main__":
    main()
