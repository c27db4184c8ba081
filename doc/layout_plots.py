"""Draws doc/img/layout_CELL.png from each built GDS in build/layout, with the kit's layer colours."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("braze_core", "braze_amp")
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def draw(cell, width=900, height=600):
    gds = ROOT / "build/layout" / f"{cell}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} is not built; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    out = ROOT / "doc/img" / f"layout_{cell}.png"
    view.save_image(str(out), width, height)
    return out


def main():
    if not LAYER_PROPERTIES.exists():
        print(f"layout_plots: {LAYER_PROPERTIES} is missing", file=sys.stderr)
        return 1
    try:
        for cell in CELLS:
            print(draw(cell))
    except FileNotFoundError as error:
        print(f"layout_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
