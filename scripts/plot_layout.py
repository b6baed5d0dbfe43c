"""Honsar comparator layout plot"""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS top cell into a PNG with the kit's layer colours.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("png", help="PNG file to write")
    parser.add_argument("--width", type=int, default=480, help="image width in pixels")
    parser.add_argument("--hide", default="", help="comma-separated layer numbers to leave out")
    args = parser.parse_args()

    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.exists(args.gds):
        sys.exit(f"no GDS at {args.gds}")
    print(f"reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    view.max_hier()

    # Layers left out
    hidden = {int(n) for n in args.hide.split(",") if n}
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        node.visible = node.source_layer not in hidden and node.source_layer >= 0

    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    print(f"cell {layout.top_cell().name}: {box.width():.2f} um x {box.height():.2f} um")
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({os.path.getsize(args.png)} bytes)")


if __name__ == "__main__":
    main()
