"""Writes a small picture of a drawn layout (make layout-png writes doc/core_layout.png).

usage: plot_layout.py LAYOUT.gds OUT.png [LAYER_PROPERTIES.lyp]
Runs under a Python with the klayout module ($PYTHON_EXE here); the kit's layer properties give
the usual colours.
"""
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    gds, png = argv[1], argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if len(argv) == 4:
        view.load_layer_props(argv[3])
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1600, 560)


if __name__ == "__main__":
    main(sys.argv)
