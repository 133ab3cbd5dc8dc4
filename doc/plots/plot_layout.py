"""Writes doc/plots/column_layout.png and doc/plots/sense_amp_layout.png from the GDS that `make layout` builds.

Generator of the committed PNGs. It needs the klayout Python module and the kit's layer properties in $PDK_ROOT.
"""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
BLOCKS = {"column": (360, 1400), "sense_amp": (700, 700)}


def main():
    for block, (width, height) in BLOCKS.items():
        gds = ROOT / "build" / "layout" / f"{block}.gds"
        if not gds.is_file():
            sys.exit(f"{gds} is missing; run make layout first")
        view = lay.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(LAYERS))
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(ROOT / "doc" / "plots" / f"{block}_layout.png"), width, height)


if __name__ == "__main__":
    main()
