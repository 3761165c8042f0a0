"""Draw a GDS file as a PNG with the PDK's KLayout layer colours: picture.py LAYOUT.gds OUT.png"""

import os
import sys

import klayout.lay as lay

# Layers shown, by GDS layer/datatype: wells, diffusion, poly, resistor poly, metals, MIM.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44)}
WIDTH, HEIGHT = 1200, 750


def main(layout, picture):
    view = lay.LayoutView()
    view.load_layout(layout)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(picture, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(*sys.argv[1:])
