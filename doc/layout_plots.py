"""Draws doc/img/layout_CELL.png from build/layout/CELL.gds with the kit's layer colours.

The PNGs are generated: rerun `make layout-plots` rather than editing them.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("saida_core", "input_pair", "gain_switch", "bias_mirror", "tuned_load", "cascode_bias")
WIDTH = 900
HEIGHT = 600                # a tall block is drawn narrower


def main(argv):
    cells = argv or list(CELLS)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    properties = Path(kit) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not properties.is_file():
        print(f"error: {properties}: the kit's layer properties are missing", file=sys.stderr)
        return 1
    missing = [cell for cell in cells if not (ROOT / "build" / "layout" / f"{cell}.gds").is_file()]
    if missing:
        print(f"error: no GDS for {', '.join(missing)}; run make layout first", file=sys.stderr)
        return 1

    for cell in cells:
        view = lay.LayoutView()
        view.load_layout(str(ROOT / "build" / "layout" / f"{cell}.gds"))
        view.load_layer_props(str(properties))
        view.max_hier()
        box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
        view.zoom_box(box)
        scale = min(WIDTH / box.width(), HEIGHT / box.height())
        width, height = int(box.width() * scale), max(200, int(box.height() * scale))
        target = ROOT / "doc" / "img" / f"layout_{cell}.png"
        view.save_image(str(target), width, height)
        print(target.relative_to(ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
