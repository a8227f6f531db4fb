#!/usr/bin/env python3
"""Writes doc/quadgen_layout.png from the GDS that `make layout` builds (run with $PYTHON_EXE, which has klayout)."""

import argparse
import os
import sys

import klayout.lay as lay

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--gds", default="build/gds/quadgen.gds")
parser.add_argument("--out", default="doc/quadgen_layout.png")
parser.add_argument("--width", type=int, default=520)
parser.add_argument("--height", type=int, default=720)
args = parser.parse_args()

if not os.path.isfile(args.gds):
    sys.exit(f"layout_png.py: {args.gds} is missing; run make layout first")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(args.gds, True)
if os.path.isfile(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(args.out, args.width, args.height)
print(f"wrote {args.out}")
