#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# png.py    picture of the drawn cells for the documents
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1200
HEIGHT = 600

# Implants, wells and markers hide the devices at this scale
HIDDEN = {(93, 44), (94, 20), (125, 44), (125, 20), (75, 20), (81, 60), (86, 20),
          (95, 20), (64, 20), (69, 16), (69, 5)}


def main():
    out = Path(sys.argv[1])
    sources = [Path(p) for p in sys.argv[2:]]

    # cells side by side in one picture
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("integrator1")
    x = 0.0
    for source in sources:
        part = db.Layout()
        part.read(str(source))
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(),
                                     db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + 20.0
    combined = Path("build/layout/integrator1_picture.gds")
    combined.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(combined))

    view = lay.LayoutView()
    view.load_layout(str(combined), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), WIDTH, HEIGHT)
    print(f"{out}: {out.stat().st_size} bytes")


if __name__ == "__main__":
    main()
