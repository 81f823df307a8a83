# ------------------------------------------------------------------------------
# layouts.py  PNG pictures of the drawn blocks
# ------------------------------------------------------------------------------
# Runs in KLayout: klayout -zz -r doc/layouts.py, from the project's root, after
# make layout. Writes doc/layout_<cell>.png from build/layout/<cell>.gds.
import glob
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
LONGEST = 640

for path in sorted(glob.glob(os.path.join("build", "layout", "rm_*.gds"))):
    cell = os.path.splitext(os.path.basename(path))[0]
    view = pya.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    size = view.cellview(0).layout().top_cell().dbbox()
    scale = LONGEST / max(size.width(), size.height())
    width, height = max(160, int(scale * size.width())), max(160, int(scale * size.height()))
    target = os.path.join("doc", f"layout_{cell}.png")
    view.save_image(target, width, height)
    print(f"{target}: {size.width():.2f} x {size.height():.2f} um")
