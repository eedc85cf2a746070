"""Generates doc/img/CELL.png, a small picture of each drawn cell, from build/gds/CELL.gds."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 800


def picture(gds, png, layer_properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(str(png), WIDTH, height, 0, 2, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every GDS in build/gds)")
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set, so the kit's layer colours can't be read")
    layer_properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    names = args.cells or sorted(path.stem for path in (ROOT / "build/gds").glob("*.gds"))
    if not names:
        sys.exit("no GDS in build/gds; run make gds first")
    (ROOT / "doc/img").mkdir(parents=True, exist_ok=True)
    for name in names:
        gds = ROOT / "build/gds" / f"{name}.gds"
        if not gds.exists():
            sys.exit(f"{gds} is missing; run make gds first")
        png = ROOT / "doc/img" / f"{name}.png"
        picture(gds, png, layer_properties)
        print(f"{png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
