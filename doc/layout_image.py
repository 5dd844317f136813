"""Layout pictures of the drawn cells."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("comp1", "comp2", "vcm_switch", "cdac", "caldac", "bootsw")


def layer_properties():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: the kit's KLayout layer properties are needed")
    return path


def render(gds, png, width):
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing: run make layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's aspect ratio that of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    print(f"wrote {png.relative_to(ROOT)} ({width} x {height}) from {gds.relative_to(ROOT)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args(argv)
    for cell in CELLS:
        render(ROOT / "build" / "layout" / f"{cell}.gds", ROOT / "doc" / f"{cell}_layout.png", args.width)


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError) as error:
        print(f"layout_image: {error}", file=sys.stderr)
        sys.exit(1)
