#!/usr/bin/env python3
"""Writes doc/ctrl_layout.png from the routed ctrl that flow/run.sh leaves (run with $PYTHON_EXE, which has klayout)."""

import argparse
import os
import sys

import klayout.lay as lay

# met1 to met5, drawing purpose
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--gds", default="build/flow/orfs/results/sky130hd/ctrl/base/6_final.gds")
parser.add_argument("--out", default="doc/ctrl_layout.png")
parser.add_argument("--size", type=int, default=520)
args = parser.parse_args()

if not os.path.isfile(args.gds):
    sys.exit(f"layout_png.py: {args.gds} is missing; run flow/run.sh first")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(layers):
    sys.exit(f"layout_png.py: {layers} is missing")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds, True)
view.load_layer_props(layers)

# The cells' own layers (diffusion, poly, wells) would hide the routing, so
# only the interconnect is drawn.
shown = 0
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    visible = (node.source_layer, node.source_datatype) in SHOWN
    node.visible = visible
    shown += visible
    iterator.next()
if shown == 0:
    sys.exit(f"layout_png.py: none of the routing layers is in {args.gds}")

view.max_hier()
view.zoom_fit()
view.save_image(args.out, args.size, args.size)
print(f"wrote {args.out}")
