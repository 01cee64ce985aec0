# ============================================================================
# lt_core_png.py   plot of the drawn core cells side by side
# ============================================================================
import os
import sys
import tempfile

import klayout.db as kdb
import klayout.lay as lay

GAP = 2.0


def main(argv):
    image, sources = argv[1], argv[2:]
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lt_core")

    # cells placed left to right, bottoms aligned
    x = 0.0
    for source in sources:
        part = kdb.Layout()
        part.read(source)
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "lt_core.gds")
        layout.write(path)
        view = lay.LayoutView()
        view.load_layout(path, True)
        view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.max_hier()
        view.zoom_fit()
        view.save_image(image, 900, 640)


if __name__ == "__main__":
    main(sys.argv)
