"""The drawn vco as a PNG, with the kit's layer colours (run by make layout-png)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1600
MARGIN = 0.04


def main(gds, png):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"
    if not Path(gds).is_file():
        print(f"no layout: {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(kit / "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(box.width() * MARGIN, box.width() * MARGIN)
    view.zoom_box(box)
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} from {gds}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: layout.py GDS PNG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
