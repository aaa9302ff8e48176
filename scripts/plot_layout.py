#!/usr/bin/env python3
# =====================================================================
# plot_layout.py   Renders the drawn core to a small PNG
# =====================================================================
"""Usage: $PYTHON_EXE scripts/plot_layout.py GDS PNG (needs the klayout module)."""

import sys

import klayout.lay as lay


def main(argv):
    gds, png = argv[1], argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 520)


if __name__ == "__main__":
    main(sys.argv)
