# $PYTHON_EXE scripts/layout_png.py build/layout/preamp_core.gds doc/plots/preamp_core_layout.png
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS layout to a PNG with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--height", type=int, default=1400)
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        sys.exit(f"{args.gds}: empty layout")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.enlarged(2, 2))

    height = args.height
    width = max(1, round(height * box.width() / box.height()))
    view.save_image_with_options(args.png, width, height, 0, 0, 0, box.enlarged(2, 2), False)


if __name__ == "__main__":
    main()
