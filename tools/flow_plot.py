#!/usr/bin/env python3
"""Routed logic as a small PNG, drawn headless by KLayout from the flow's final GDS.

Run with the Python that has the klayout module: $PYTHON_EXE tools/flow_plot.py GDS PNG
"""
import os
import pathlib
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 640, 640

# routing metal only (met1 to met5, drawing), so the routes show over the cells' own shapes
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: flow_plot.py GDS PNG")
    gds, png = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"{gds}: no such file (run make flow first)")
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    layers = flow_home / "platforms" / "sky130hd" / "sky130hd.lyp"
    if not layers.is_file():
        sys.exit(f"{layers}: no layer properties")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
