"""Render a drawn cell's GDS to a small PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        sys.exit(f"no layout at {arguments.gds}")
    layer_colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not layer_colours.is_file():
        sys.exit(f"no layer properties at {layer_colours}")

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(layer_colours))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.resize(arguments.width, height)
    view.zoom_box(box)
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, height)
    print(f"wrote {arguments.png} ({arguments.width} x {height})")


if __name__ == "__main__":
    main()
