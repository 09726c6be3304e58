"""Plot of the drawn core.

This script generates doc/layout.png from build/layout/babreg_core/babreg_core.gds.
Run it with KLayout's Python after `make layout`.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "babreg_core", "babreg_core.gds")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
PNG = os.path.join(ROOT, "doc", "layout.png")

# layers shown, GDS layer/datatype, bottom to top
SHOWN = ["64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"]


def main():
    if not os.path.exists(GDS):
        sys.exit(f"missing {GDS}: run make layout first")
    print(f"reading {GDS}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()

    # outline of the top cell, which the datasheet quotes
    outline = view.cellview(0).layout().top_cell().dbbox()
    print(f"core outline {outline.width():.2f} um x {outline.height():.2f} um, "
          f"{outline.width() * outline.height() / 1e6:.4f} mm2")

    # keep only the drawing layers of interest
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        name = f"{props.source_layer}/{props.source_datatype}"
        props.visible = name in SHOWN
        view.set_layer_properties(it, props)
        it.next()

    view.zoom_fit()
    view.save_image(PNG, 900, 900)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
