# Layout plot of a drawn block

import os
import sys

import klayout.lay as lay

# Drawn layers shown, by the kit's names; wells, implants, markers and texts stay hidden (under 150 kB)
SHOWN = {"Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"}
WIDTH_PX = 240


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-show-ruler", "false")
    view.set_config("grid-visible", "false")
    for layer in view.each_layer():
        name, _, purpose = layer.name.partition(".")
        layer.visible = name in SHOWN and purpose == "drawing"
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box)
    view.save_image(png, WIDTH_PX, round(WIDTH_PX * box.height() / box.width()))


if __name__ == "__main__":
    main(*sys.argv[1:])
