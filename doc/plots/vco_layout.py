#!/usr/bin/env python3
"""Oscillator layout picture"""

import os
import pathlib
import sys

import klayout.lay as lay

HERE = pathlib.Path(__file__).resolve().parent
OUTPUT = HERE / "vco_layout.png"
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(argv):
    if len(argv) != 2:
        print("usage: vco_layout.py GDS (run with $PYTHON_EXE, which has the klayout module)", file=sys.stderr)
        return 2
    gds = pathlib.Path(argv[1])
    if not gds.is_file():
        print(f"vco_layout: no layout at {gds}", file=sys.stderr)
        return 1
    print(f"reading {gds}")

    # draw every level flat with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    view.save_image(str(OUTPUT), 900, 700)
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
