#!/usr/bin/env python3
"""Writes a PNG of a GDS (run with $PYTHON_EXE, which has klayout): quadgen from `make layout` by default,
or the routed ctrl with --gds, --out and --routing."""

import argparse
import os
import sys

import klayout.lay as lay

# met1 to met5, drawing purpose
ROUTING = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--gds", default="build/gds/quadgen.gds")
parser.add_argument("--out", default="doc/quadgen_layout.png")
parser.add_argument("--width", type=int, default=520)
parser.add_argument("--height", type=int, default=720)
parser.add_argument("--routing", action="store_true", help="draw metal1 to metal5 only")
args = parser.parse_args()

if not os.path.isfile(args.gds):
    sys.exit(f"layout_png.py: {args.gds} is missing; build it first")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(layers):
    sys.exit(f"layout_png.py: {layers} is missing")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(args.gds, True)
view.load_layer_props(layers)

# A standard-cell block's own layers (diffusion, poly, wells) hide its routing.
if args.routing:
    view.set_config("text-visible", "false")
    shown = 0
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in ROUTING
        shown += node.visible
        iterator.next()
    if shown == 0:
        sys.exit(f"layout_png.py: none of the routing layers is in {args.gds}")

view.max_hier()
view.zoom_fit()
view.save_image(args.out, args.width, args.height)
print(f"wrote {args.out}")
