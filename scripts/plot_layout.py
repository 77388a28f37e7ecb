#!/usr/bin/env python3
"""Draws the preamplifier's layout (build/layout/soave_preamp.gds, from make layout) as doc/preamp_layout.png.

Runs under a Python that has the klayout module (on these machines $PYTHON_EXE), with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# wells, diffusion, poly, the resistor marker, local interconnect, metal 1 to 4, the MIM layer, and the labels
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20), (69, 20), (67, 20), (68, 20), (70, 20),
         (71, 20), (89, 44), (68, 16), (69, 16), (70, 16), (71, 16), (67, 44), (68, 44), (69, 44), (70, 44)}


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / "soave_preamp.gds"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "doc" / "preamp_layout.png"
    if not gds.is_file():
        print(f"error: {gds} does not exist; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    if PROPERTIES.is_file():
        view.load_layer_props(str(PROPERTIES))
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = bool(info) and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    width = 900
    height = round(width * box.height() / box.width())
    view.save_image(str(out), width, height)
    print(f"{out}: {width} x {height} px, cell {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
