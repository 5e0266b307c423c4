"""Picture of the drawn array.

    $PYTHON_EXE layout/plot.py build/gds/gm_array.gds doc/gm_array.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py GDS PNG")
    view = lay.LayoutView()
    view.load_layout(sys.argv[1], True)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(sys.argv[2], 1100, 800, 0, 0, 0, db.DBox(), False)
    print("wrote", sys.argv[2])


if __name__ == "__main__":
    main()
