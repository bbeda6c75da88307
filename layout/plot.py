# ---------------------------------------------------------------------------
# plot.py  PNG of a drawn block through KLayout
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

USAGE = "Usage: $PYTHON_EXE layout/plot.py GDS PNG [WIDTH_PX]"

# wells, diffusion, poly, metals and MIM
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0)}


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()

    # shown layers only
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    # cell with a 2 um border, white, no grid or text
    cellview = view.cellview(0)
    box = cellview.cell.dbbox().enlarged(2.0, 2.0)
    height = max(200, round(width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)

    # small enough to commit
    size = Path(png).stat().st_size
    if size > 200_000:
        sys.exit(f"{png} is {size} bytes, over 200 kB: give a smaller width")
    print(f"{png}: {width} x {height} px, {size} bytes")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(USAGE)
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:]))
