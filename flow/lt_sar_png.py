# ============================================================================
# lt_sar_png.py   plot of the routed lt_sar block
# ============================================================================
import os
import sys

import klayout.lay as lay

# Routing and cell layers only: the wells, diffusion and implants of the
# cells would hide the routes
SHOWN = {(67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20),
         (71, 20), (235, 4)}


def main(argv):
    image, source = argv[1], argv[2]
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, 700, 700)


if __name__ == "__main__":
    main(sys.argv)
