"""klayout -zz -r layout/picture.py -rd cell=CELL: a PNG of a built layout, doc/layout_CELL.png."""

import os

import pya

cell = globals().get("cell") or os.environ.get("cell")
if not cell:
    raise SystemExit("picture.py: name the cell with -rd cell=CELL")
gds = f"build/layout/{cell}/{cell}.gds"
if not os.path.isfile(gds):
    raise SystemExit(f"picture.py: {gds} is missing; run make layout first")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(f"doc/layout_{cell}.png", 640, 480)
