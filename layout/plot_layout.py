#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  draws a layout as a small PNG
# ------------------------------------------------------------------------------

import argparse

import klayout.db as db
import klayout.lay as lay

# ==============================================================================
# Layers shown (sky130 GDS numbers)
# ==============================================================================

LAYERS = [
    ("nwell",   (64, 20), "#c8c8ff"),
    ("diff",    (65, 20), "#3cb43c"),
    ("tap",     (65, 44), "#78d278"),
    ("poly",    (66, 20), "#e03030"),
    ("licon",   (66, 44), "#202020"),
    ("li",      (67, 20), "#b478dc"),
    ("met1",    (68, 20), "#3c64ff"),
    ("met2",    (69, 20), "#e6a000"),
    ("met3",    (70, 20), "#00b4b4"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for name, (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if args.window:
        view.zoom_box(db.DBox(*args.window))
    else:
        view.zoom_fit()
    box = layout.top_cell().dbbox() if not args.window else db.DBox(*args.window)
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
