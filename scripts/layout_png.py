#!/usr/bin/env python3
"""Pictures of the drawn blocks"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Wells, implant, devices and wiring up to Metal3
SHOWN = {"31/0", "1/0", "14/0", "5/0", "128/0", "6/0", "8/0", "19/0", "10/0", "29/0", "30/0"}


def picture(gds, png, width):
    # Load the layout in the kit's colours, without text
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Hide every other layer
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = f"{properties.source_layer}/{properties.source_datatype}" in SHOWN
        view.set_layer_properties(layer, properties)
        layer.next()

    # Save the whole top cell with a 1 um margin
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, oversampling=2, target=box)
    print(f"layout_png: wrote {png} ({width} x {height} px, {png.stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description="Draw PNG pictures of GDS layouts.")
    parser.add_argument("pairs", nargs="+", help="GDS and PNG paths, in pairs")
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels")
    arguments = parser.parse_args()
    if len(arguments.pairs) % 2:
        parser.error("give the GDS and PNG paths in pairs")
    if not LAYER_PROPERTIES.is_file():
        print(f"layout_png: error: {LAYER_PROPERTIES} is missing")
        return 1

    for gds, png in zip(arguments.pairs[::2], arguments.pairs[1::2]):
        gds, png = Path(gds), Path(png)
        if not gds.is_file():
            print(f"layout_png: error: {gds} is missing")
            return 1
        png.parent.mkdir(parents=True, exist_ok=True)
        picture(gds, png, arguments.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
