"""Plot of the drawn blocks.

This script generates doc/layout.png from the GDS files under build/layout.
Run it with KLayout's Python after `make layout`.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["babreg_core", "babreg_divider", "babreg_pass"]
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
PNG = os.path.join(ROOT, "doc", "layout.png")
GAP = 20.0

# layers shown, GDS layer/datatype, bottom to top
SHOWN = ["64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"]


def main():
    layout = db.Layout()
    for block in BLOCKS:
        gds = os.path.join(ROOT, "build", "layout", block, block + ".gds")
        if not os.path.exists(gds):
            sys.exit(f"missing {gds}: run make layout first")
        print(f"reading {gds}")
        layout.read(gds)

    # place the blocks side by side, bottoms aligned, and print each outline
    top = layout.create_cell("babreg_blocks")
    x = 0.0
    for block in BLOCKS:
        cell = layout.cell(block)
        box = cell.dbbox()
        print(f"{block} outline {box.width():.2f} um x {box.height():.2f} um, "
              f"{box.width() * box.height() / 1e6:.4f} mm2")
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP

    merged = os.path.join(ROOT, "build", "layout", "babreg_blocks.gds")
    layout.write(merged)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(merged, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()

    # keep only the drawing layers of interest
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        name = f"{props.source_layer}/{props.source_datatype}"
        props.visible = name in SHOWN
        view.set_layer_properties(it, props)
        it.next()

    view.zoom_fit()
    view.save_image(PNG, 1200, 700)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
