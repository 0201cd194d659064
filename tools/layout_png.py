#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# layout_png.py   picture of a GDS for the documents
#-------------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.zoom_fit()
    if view.active_cellview().layout().top_cell() is None:
        sys.exit(f"{args.gds}: no top cell")
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
