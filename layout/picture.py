"""Picture of a drawn cell for the docs"""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 5):
        raise SystemExit("usage: picture.py CELL.gds PICTURE.png [WIDTH HEIGHT]")
    gds, png = sys.argv[1:3]
    width, height = (int(size) for size in sys.argv[3:5]) if len(sys.argv) == 5 else (1200, 300)
    if not Path(gds).is_file():
        raise SystemExit(f"{gds} is missing")

    # draw with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"picture: wrote {png}")


if __name__ == "__main__":
    main()
