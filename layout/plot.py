#!/usr/bin/env python3
"""Draw a layout's GDS as a small PNG, in the colours of the kit's KLayout layer file.

Run with $PYTHON_EXE, which has the klayout module:
    $PYTHON_EXE layout/plot.py build/layout/xstage.gds doc/xstage_layout.png
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# The layers drawn (GDS layer, datatype): wells, diffusion, implants of the taps, poly, contacts,
# li, metal1, via1, metal2 and the labels of the ports. Fill and marker layers are left out.
SHOWN = {
    (64, 18),  # deep n-well
    (64, 20),  # n-well
    (65, 20),  # diffusion
    (65, 44),  # tap
    (66, 20),  # poly
    (66, 44),  # licon
    (67, 20),  # li
    (67, 44),  # mcon
    (68, 20),  # metal1
    (68, 44),  # via1
    (69, 20),  # metal2
    (68, 5),   # metal1 labels
    (69, 5),   # metal2 labels
}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=760, help="longer side of the image in pixels")
    args = parser.parse_args()

    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(args.gds):
        sys.exit(f"plot: {args.gds}: no such file")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "1.4")
    view.set_config("grid-visible", "false")

    # room on the right for the labels of the ports at the right edge
    cell = view.cellview(0).cell.dbbox()
    box = db.DBox(cell.left - 1.0, cell.bottom - 1.0, cell.right + 4.0, cell.top + 1.0)

    # Scale the longer side to --size, because the stipples make the PNG grow with its pixel count.
    scale = args.size / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    os.makedirs(os.path.dirname(args.png) or ".", exist_ok=True)
    view.save_image_with_options(args.png, width, height, 0, 1, 0, box, False)
    print(f"plot: wrote {args.png} ({width} x {height})")


if __name__ == "__main__":
    main()
