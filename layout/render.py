"""Picture of the drawn core for the README: gm, commutator and intcap side by side.

Run as `python3 layout/render.py build/layout doc/core_layout.png` after `make layout`.
"""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ("gm", "commutator", "intcap")
GAP = 20.0


def main(argv):
    folder, picture = Path(argv[0]), Path(argv[1])
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core_view")
    x = 0.0
    for name in CELLS:
        part = db.Layout()
        part.read(str(folder / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    with tempfile.TemporaryDirectory() as scratch:
        path = os.path.join(scratch, "core_view.gds")
        layout.write(path)
        view = lay.LayoutView()
        view.load_layout(path, True)
        view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(picture), 1200, 560)


if __name__ == "__main__":
    main(sys.argv[1:])
