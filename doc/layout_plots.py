"""Draws the layout pictures in doc/img from the built GDS files, with the kit's layer colours."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
# cell, GDS, picture, the target that builds the GDS
PLOTS = (
    ("braze_core", "build/layout/braze_core.gds", "layout_braze_core.png", "make layout"),
    ("braze_amp", "build/layout/braze_amp.gds", "layout_braze_amp.png", "make layout"),
    ("braze_cal", "build/flow/orfs/results/ihp-sg13g2/braze_cal/base/6_final.gds", "layout_braze_cal.png", "make flow"),
)
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def draw(gds_path, picture, target, width=900, height=600):
    gds = ROOT / gds_path
    if not gds.exists():
        raise FileNotFoundError(f"{gds} is not built; run {target} first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    out = ROOT / "doc/img" / picture
    view.save_image(str(out), width, height)
    return out


def main(cells):
    if not LAYER_PROPERTIES.exists():
        print(f"layout_plots: {LAYER_PROPERTIES} is missing", file=sys.stderr)
        return 1
    unknown = set(cells) - {plot[0] for plot in PLOTS}
    if unknown:
        print(f"layout_plots: no such cell: {' '.join(sorted(unknown))}", file=sys.stderr)
        return 1
    try:
        for cell, gds, picture, target in PLOTS:
            if not cells or cell in cells:
                print(draw(gds, picture, target))
    except FileNotFoundError as error:
        print(f"layout_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
