#!/usr/bin/env python3
"""Render a GDS to a small PNG with the kit's layer colours."""
import argparse
import os
import sys

import klayout.lay as lay

HIDDEN = {(52, 0), (128, 0), (235, 4), (189, 4)}   # resistor and cell markers cover the drawing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)
    if not os.path.exists(args.gds):
        print(f"layout_png: there is no {args.gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(args.gds)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
        for layer in view.each_layer():
            if (layer.source_layer, layer.source_datatype) in HIDDEN:
                layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
