"""Picture of the drawn core for doc/core_layout.png, in the kit's layer colours.

    make layout-plot      (runs: $PYTHON_EXE layout/core_plot.py build/gds/core.gds doc/core_layout.png)
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    gds, png = sys.argv[1:3]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    width = 1400
    view.save_image(png, width, round(width * box.height() / box.width()))
    print(f"{png}: {gds} at {box.width() / width * 1000:.0f} nm a pixel")


if __name__ == "__main__":
    main()
