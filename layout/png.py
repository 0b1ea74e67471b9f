"""Layout plot from a GDS"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: $PYTHON_EXE layout/png.py GDS PNG [WIDTH_PX]")
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 900
    if not os.path.isfile(gds):
        sys.exit(f"png.py: no layout at {gds}")
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"png.py: {gds} has no shapes")
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"png.py: drew {gds} into {png}, {width} by {height} px")


if __name__ == "__main__":
    main(sys.argv)
