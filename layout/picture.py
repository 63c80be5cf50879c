"""Picture of a drawn cell for the docs"""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: picture.py CELL.gds PICTURE.png")
    gds, png = sys.argv[1:]
    if not Path(gds).is_file():
        raise SystemExit(f"{gds} is missing")

    # draw with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 300)
    print(f"picture: wrote {png}")


if __name__ == "__main__":
    main()
