# Navrell drawn core
import os
import sys
from pathlib import Path

PYCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(PYCELLS), str(PYCELLS / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout"

# layers, as GDS layer and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN, TEXT = 2, 25
STACK_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4",
               METAL5: "Metal5", TOPMETAL1: "TopMetal1", GATPOLY: "GatPoly", ACTIV: "Activ"}


class Drawing:
    """One drawn cell in a layout of its own, with the kit's PCells as subcells."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)

    def pcell(self, kind, **parameters):
        cell = self.layout.create_cell(kind, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {kind}")
        return cell

    def place(self, cell, x, y, mirror=False):
        """Place a cell with its origin at (x, y), mirrored about the y axis if asked."""
        transform = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        return transform * cell.dbbox()

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def via(self, bottom, top, x, y, columns=2, rows=2):
        """A kit via stack from one metal to another, centred on (x, y)."""
        stack = self.pcell("via_stack", b_layer=STACK_NAMES[bottom], t_layer=STACK_NAMES[top],
                           vn_columns=columns, vn_rows=rows, vt1_columns=columns, vt1_rows=rows)
        centre = stack.dbbox().center()
        return self.place(stack, x - centre.x, y - centre.y)

    def port(self, layer, x1, y1, x2, y2, name):
        """A port: the metal, the same box on the pin datatype and a text in the top cell."""
        box = self.rect(layer, x1, y1, x2, y2)
        self.rect((layer[0], PIN), x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(layer[0], TEXT)).insert(db.DText(name, db.DTrans(box.center().to_v())))
        return box

    def write(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


# cascode pair
def draw_lna_pair():
    drawing = Drawing("lna_pair")
    return drawing


# tail mirror
def draw_tail_mirror():
    drawing = Drawing("tail_mirror")
    return drawing


# bank switches
def draw_bank_switch():
    drawing = Drawing("bank_switch")
    return drawing


CELLS = {"lna_pair": draw_lna_pair, "tail_mirror": draw_tail_mirror, "bank_switch": draw_bank_switch}


def main(names):
    for name in names or CELLS:
        if name not in CELLS:
            raise SystemExit(f"no drawn cell {name}; the cells are {', '.join(CELLS)}")
        print(f"drawing {name}", flush=True)
        path = CELLS[name]().write(OUTPUT)
        print(f"wrote {path.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
