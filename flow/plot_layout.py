#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py: PNG of the routed training logic
# ----------------------------------------------------------------------------
"""Draws the flow's final GDS with the platform's layer colours. Run with
the Python that carries the klayout module ($PYTHON_EXE)."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"

# routing metal only: the cells' base layers hide the wires at this scale
SHOWN = ("M2 drawing", "M3 drawing", "M4 drawing", "M5 drawing", "M6 drawing", "M7 drawing")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=900)
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file():
        raise SystemExit("no layout at %s" % gds)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PLATFORM / "KLayout" / "asap7.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = any(props.name.endswith(name) for name in SHOWN)
        view.set_layer_properties(layers, props)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.pixels, args.pixels)


if __name__ == "__main__":
    main()
