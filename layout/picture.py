import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTHS = (1400, 1200, 1000, 800)
LARGEST_KB = 150


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if not os.path.isfile(LAYER_PROPERTIES):
        raise SystemExit(f"picture: no layer properties at {LAYER_PROPERTIES}")
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # the widest picture that stays small enough to commit
    box = view.active_cellview().layout().top_cell().dbbox()
    for width in WIDTHS:
        height = int(width * box.height() / box.width())
        view.save_image(png, width, height)
        size = os.path.getsize(png)
        if size <= LARGEST_KB * 1024:
            print(f"wrote {png}: {width} x {height} pixels, {size // 1024} KB, from {gds}")
            return
    raise SystemExit(f"picture: {png} is {size // 1024} KB at {width} pixels wide, over "
                     f"{LARGEST_KB} KB")


if __name__ == "__main__":
    main(*sys.argv[1:3])
