# ------------------------------------------------------------------------------
# plot_layout.py -- picture of a drawn cell from its GDS
# ------------------------------------------------------------------------------

"""Writes a PNG of a GDS cell with the kit's KLayout layer colours.

Run with the Python that carries the klayout module ($PYTHON_EXE)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_FILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    top = view.active_cellview().layout().top_cell()
    if LAYER_FILE.exists():
        view.load_layer_props(str(LAYER_FILE))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    box = top.dbbox()
    return top.name, box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"plot_layout: no GDS at {args.gds}", file=sys.stderr)
        return 1
    name, width, height = render(args.gds, args.png, args.width, args.height)
    print(f"{name}: {width:.2f} x {height:.2f} um, picture in {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
