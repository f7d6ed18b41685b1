import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1400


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

    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    size = os.path.getsize(png)
    print(f"wrote {png}: {WIDTH} x {height} pixels, {size // 1024} KB, from {gds}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
