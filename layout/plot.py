# Drawn core picture
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["lna_pair", "tail_mirror", "bank_switch"]
GAP = 10.0


def main(output):
    # place the three cells side by side
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("navrell_core")
    x = 0.0
    for name in CELLS:
        path = ROOT / "build" / "layout" / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"{path} is missing: run make layout first")
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + GAP
        print(f"placed {name}, {box.width():.1f} um by {box.height():.1f} um", flush=True)

    # render with the kit's layer colours
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), 1600, 600)
    print(f"wrote {output}", flush=True)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "core_layout.png")
