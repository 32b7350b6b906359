import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# WHOLE BLOCK AND INPUT CORNER
VIEWS = {
    "preamp_layout.png": (None, 1600, 260),
    "preamp_input.png": (db.DBox(-45, -25, 75, 65), 1200, 900),
}


def main(gds, folder, pdk_root):
    for name, (box, width, height) in VIEWS.items():
        view = lay.LayoutView()
        view.load_layout(gds, 0)
        view.load_layer_props(pdk_root + PROPERTIES)
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        if box is None:
            view.zoom_fit()
        else:
            view.zoom_box(box)
        view.save_image(f"{folder}/{name}", width, height)


main(*sys.argv[1:4])
