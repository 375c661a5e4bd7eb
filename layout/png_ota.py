"""PNG of a drawn cell: $PYTHON_EXE layout/png_ota.py build/gds/ldo_ota.gds doc/ldo_ota_layout.png

KLayout's LayoutView in batch, with the kit's layer colours (sg13g2.lyp); implant, marker and
text layers hidden so that the devices, the wiring and the capacitor read at a glance."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                   "tech", "sg13g2.lyp"))
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (36, 0), (126, 0)}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    it.next()
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image_with_options(png, 1000, 920, 0, 1, 0, db.DBox(), False)
print(f"{png}: {os.path.getsize(png) // 1024} kB")
