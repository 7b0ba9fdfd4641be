#!/usr/bin/env python3
"""Picture of a drawn cell."""
import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"no layer properties at {LAYER_PROPERTIES}")

    # load the cell with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # draw it at the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = round(args.width * box.height() / box.width())
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"wrote {args.png}, {args.width} x {height} pixels of a {box.width():.1f} x {box.height():.1f} um cell")


if __name__ == "__main__":
    main()
