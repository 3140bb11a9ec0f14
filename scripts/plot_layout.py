#!/usr/bin/env python3
"""Renders the drawn cell array to doc/cell_array.png with the kit's layer colours (klayout -zz -r, or python3)."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "cell_array.gds"
PNG = ROOT / "doc" / "cell_array.png"


def main():
    layers = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for needed in (GDS, layers):
        if not needed.is_file():
            sys.exit(f"plot_layout: {needed} not found")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(PNG), 340, 820)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
