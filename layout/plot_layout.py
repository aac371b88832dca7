"""Render a GDS cell to a small PNG: $PYTHON_EXE layout/plot_layout.py GDS CELL PNG."""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, cell, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.active_cellview().cell_name = cell
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 660)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py GDS CELL PNG")
    main(*sys.argv[1:])
