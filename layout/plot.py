#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.lay as lay

from gds import Failure, read_layout

# drawn in list order, so later layers cover earlier ones
# stipples index the built-in KLayout patterns (0 solid, 3 dotted, 4 to 13 hatched)
STYLES = [
    ("nwell", (64, 20), "#9a9ac8", 3),
    ("diff", (65, 20), "#30b040", 4),
    ("tap", (65, 44), "#0e6e2a", 12),
    ("poly", (66, 20), "#d62020", 8),
    ("licon", (66, 44), "#303030", 0),
    ("li1", (67, 20), "#9a5fd0", 13),
    ("mcon", (67, 44), "#10205c", 0),
    ("met1", (68, 20), "#2f5fd0", 5),
    ("via", (68, 44), "#5c0f40", 0),
    ("met2", (69, 20), "#c0308c", 9),
    ("via2", (69, 44), "#004d4d", 0),
    ("met3", (70, 20), "#00a3a3", 5),
    ("via3", (70, 44), "#6b3a00", 0),
    ("met4", (71, 20), "#e07b00", 9),
]

LABELS = [(64, 5), (65, 5), (66, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]
LABEL_COLOUR = "#000000"

# margin around the cell as a fraction of its larger side
MARGIN = 0.02


def read_top(path):
    layout = read_layout(path)
    tops = layout.top_cells()
    if not tops:
        raise Failure(f"{path}: GDS file has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise Failure(f"{path}: GDS file has more than one top cell ({names})")
    return layout, tops[0]


def layer_node(name, layer, colour, stipple, width):
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source = f"{layer[0]}/{layer[1]}@1"
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = stipple
    node.width = width
    return node


def build_view(layout, top):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", LABEL_COLOUR)

    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.max_hier()

    # only the drawing and label layers listed here are shown
    view.clear_layers()
    for name, layer, colour, stipple in STYLES:
        view.insert_layer(view.end_layers(), layer_node(name, layer, colour, stipple, 1))
    for layer in LABELS:
        view.insert_layer(view.end_layers(), layer_node("label", layer, LABEL_COLOUR, 1, 0))
    return view


def plot(gds, png, width):
    layout, top = read_top(gds)
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise Failure(f"{gds}: top cell {top.name} is empty")

    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))

    view = build_view(layout, top)

    folder = os.path.dirname(os.path.abspath(png))
    if not os.path.isdir(folder):
        raise Failure(f"{png}: image cannot be written (no folder {folder})")
    try:
        view.save_image_with_options(png, width, height, 0, 2, 0, box, False)
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise Failure(f"{png}: image cannot be written ({reason})")
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise Failure(f"{png}: image cannot be written")
    return top.name, width, height


def main():
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS file to a PNG image.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    args = parser.parse_args()
    if args.width < 16:
        parser.error("--width must be at least 16 pixels")
    try:
        name, width, height = plot(args.gds, args.png, args.width)
    except Failure as failure:
        print(f"plot failed: {failure}", file=sys.stderr)
        return 1
    print(f"plot: {name} to {args.png} ({width} x {height} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
