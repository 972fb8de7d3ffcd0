#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
HIDDEN = ("areaid", "boundary", "prBoundary", "text", "label", "pin")


def main():
    parser = argparse.ArgumentParser(description="Render a GDS to a small PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        sys.exit(f"render.py: {args.gds}: no such file")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if not properties.is_file():
        sys.exit(f"render.py: {properties}: no such file")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(properties))

    # labels and marker layers clutter a picture of the devices
    for layer in view.each_layer():
        if any(word in layer.name.lower() for word in (name.lower() for name in HIDDEN)):
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
