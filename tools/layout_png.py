# Layout plots
# Generates doc/pixel_array.png (the whole array) and doc/pixel.png (pixel 3,4
# with the lines that cross it) from build/layout/pixel_array.gds.
import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "pixel_array.gds")
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(gds):
    sys.exit("layout_png: no %s, run make layout first" % gds)

# Load the array with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Write the whole array, then one pixel
pitch = 20.0
for name, box, size in (
    ("pixel_array.png", None, 900),
    ("pixel.png", db.DBox(4 * pitch, 3 * pitch, 5 * pitch, 4 * pitch), 700),
):
    if box is None:
        view.zoom_fit()
    else:
        view.zoom_box(box)
    path = os.path.join(root, "doc", name)
    view.save_image(path, size, size)
    print("layout_png: wrote %s" % path)
