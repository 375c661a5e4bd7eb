"""PNG of a drawn cell for doc/: $PYTHON_EXE layout/png.py build/gds/CELL.gds doc/CELL_layout.png

KLayout's LayoutView in batch with the kit's layer colours (sg13g2.lyp); only the layers a
reader needs (diffusion, poly, wells, Metal1-5, TopMetal1, MIM) are shown. The image is
about 1200 pixels wide, a few hundred kB at most.
"""
import os
import sys

import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (31, 0), (14, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}
WIDTH = 1200


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    lyp = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    print(f"{png}: {WIDTH} x {height} px, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
