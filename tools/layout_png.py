import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT_LAYERS = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="Render one cell of a GDS file to a PNG image.")
    parser.add_argument("gds", help="GDS file, as KLayout or Magic wrote it")
    parser.add_argument("cell", help="top cell to draw")
    parser.add_argument("png", help="image to write")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    parser.add_argument("--layers", default=KIT_LAYERS, help="KLayout layer properties (.lyp)")
    args = parser.parse_args()

    layers = os.path.expandvars(args.layers)
    if not os.path.isfile(layers):
        sys.exit(f"layout_png: no layer properties at {layers}")

    view = lay.LayoutView()
    index = view.load_layout(args.gds, True)
    cellview = view.cellview(index)
    cell = cellview.layout().cell(args.cell)
    if cell is None:
        sys.exit(f"layout_png: {args.gds} holds no cell {args.cell}")
    cellview.cell = cell
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # Cell frame with a margin
    area = cell.dbbox()
    area = area.enlarged(db.DVector(0.03 * area.width(), 0.03 * area.height()))
    height = max(1, round(args.width * area.height() / area.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, area, False)


if __name__ == "__main__":
    main()
