"""Draws a PNG of a GDS with the kit's layer colours: plot_layout.py GDS PNG [WIDTH]"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (66, 13)}


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    index = view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    for props in view.each_layer():
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
    box = top.dbbox()
    height = int(width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, width, height)
    print(f"{top.name}: {box.width():.1f} um x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(arg) for arg in sys.argv[3:]))
