#!/usr/bin/env python3
# =============================================================================
# plot.py    PNG of the drawn core from its GDS
# =============================================================================

import argparse
import os
import sys

import pya

LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description="PNG of the drawn core")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900)
    args = parser.parse_args()

    view = pya.LayoutView()
    view.load_layout(args.gds, 0)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYERS))
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)
    if not os.path.getsize(args.png):
        sys.exit(f"plot: {args.png} is empty")


if __name__ == "__main__":
    main()
