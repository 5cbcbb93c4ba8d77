"""Draws a PNG of a generated GDS with the kit's layer colours, for the design notes."""
import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
MARGIN = 0.02  # of the cell's width, on every side


def draw(gds, png, width):
    """Write png, width pixels wide and as high as the cell's outline with its margin needs."""
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"picture: no layer properties at {LAYER_PROPERTIES}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    margin = box.width() * MARGIN
    box = box.enlarged(margin, margin)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)
    return width, height


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG of a GDS's top cell with the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=2400, help="pixels")
    args = parser.parse_args()
    if not args.gds.is_file():
        raise SystemExit(f"picture: no GDS at {args.gds}")
    width, height = draw(args.gds, args.png, args.width)
    print(f"{args.png}: {width} x {height} pixels")


if __name__ == "__main__":
    main()
