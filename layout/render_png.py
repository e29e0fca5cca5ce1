#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# render_png.py        pictures of the drawn cells for the documents
# ------------------------------------------------------------------------------
"""Render build/gds/CELL.gds to doc/CELL_layout.png with KLayout in batch.

    $PYTHON_EXE layout/render_png.py [CELL ...]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
PIXELS_PER_UM = 30
MIN_PIXELS = 600              # a column leaf is a few um across
MAX_PIXELS = 2400             # the header strip is 200 um long

# Shown from diffusion to metal3; implants, wells and text are left out so
# that the devices and wires stay readable.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)}


def render(cell):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(ROOT / "build" / "gds" / f"{cell}.gds"))
    view.load_layer_props(str(LAYERS))
    item = view.begin_layers()
    while not item.at_end():
        props = item.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        item.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    longest = max(box.width(), box.height())
    scale = min(MAX_PIXELS / longest, max(PIXELS_PER_UM, MIN_PIXELS / longest))
    width = int(box.width() * scale)
    height = int(box.height() * scale)
    out = ROOT / "doc" / f"{cell}_layout.png"
    view.save_image(str(out), width, height)
    print(f"{out.relative_to(ROOT)}: {width} x {height} px, {out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    for name in sys.argv[1:] or ["rowdrv8", "predec2to4", "precharge", "colmux2", "wdrv",
                                 "senseamp", "header"]:
        render(name)
