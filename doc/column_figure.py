#!/usr/bin/env python3
# ==========================================================================
# column_figure.py  picture of the drawn column
# ==========================================================================
"""Usage: $PYTHON_EXE doc/column_figure.py build/layout/column.gds doc/figures/column_layout.png"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1600


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    column = layout.cell("column")
    if column is None:
        sys.exit(f"{gds} has no cell column")

    # turned a quarter, so that the column runs across the picture
    turned = layout.create_cell("column_turned")
    turned.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R90)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = turned
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = turned.dbbox()
    view.zoom_box(box.enlarged(0.5, 0.5))
    height = round(WIDTH * (box.height() + 1) / (box.width() + 1))
    view.save_image(png, WIDTH, height)
    del index


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
