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
# Both devices have 5 um fingers on one pitch. The input sits centred under the cascode's 45
# fingers, and the ring column stands 0.9 um beyond the cascode.
PITCH = 0.51
PAIR = {"pitch": PITCH, "input_fingers": 30, "cascode_fingers": 45, "cascode_left": 2.5,
        "input_left": 2.5 + 7.5 * PITCH, "mim_left": 2.5 + 7.5 * PITCH - 2.2}
PAIR["outer"] = PAIR["cascode_left"] + PAIR["cascode_fingers"] * PITCH + 0.3 + 0.9 + 0.6
PAIR["edge"] = PAIR["outer"] + 1.5


def _lna_pair_side(drawing, cells, sign, gate, source, output):
    """One side of the pair, drawn for x > 0 and mirrored to x < 0 when sign is -1."""
    def rect(layer, x1, y1, x2, y2):
        return drawing.rect(layer, sign * x1, y1, sign * x2, y2)

    def port(layer, x1, y1, x2, y2, name):
        return drawing.port(layer, sign * x1, y1, sign * x2, y2, name)

    def place(cell, x, y):
        return drawing.place(cell, sign * x, y, mirror=sign < 0)

    def via(bottom, top, x, y, columns=1, rows=1):
        return drawing.via(bottom, top, sign * x, y, columns, rows)

    pitch = PAIR["pitch"]
    cascode_left = PAIR["cascode_left"]
    input_left = PAIR["input_left"]
    edge = PAIR["edge"]
    input_strips = [input_left + 0.15 + pitch * k for k in range(PAIR["input_fingers"] + 1)]
    input_fingers = [input_left + 0.405 + pitch * j for j in range(PAIR["input_fingers"])]
    cascode_strips = [cascode_left + 0.15 + pitch * k for k in range(PAIR["cascode_fingers"] + 1)]
    cascode_fingers = [cascode_left + 0.405 + pitch * j for j in range(PAIR["cascode_fingers"])]

    # place input device and cascode
    place(cells["input"], input_left, 0.0)
    place(cells["cascode"], cascode_left, 6.0)

    # join input drains to cascode sources
    # The input sits centred under the wider cascode, so the strap carries at most a sixth of
    # the side's current sideways, 0.25 mA in 0.5 um of Metal1.
    for x in input_strips[0::2]:
        rect(METAL1, x - 0.08, 5.0, x + 0.08, 5.3)
    for x in cascode_strips[0::2]:
        rect(METAL1, x - 0.08, 5.7, x + 0.08, 6.0)
    rect(METAL1, cascode_strips[0] - 0.08, 5.25, cascode_strips[-1] + 0.08, 5.75)

    # strap gates beyond the finger ends
    for fingers, bottom, top in ((input_fingers, -0.6, -0.18), (cascode_fingers, 11.18, 11.6)):
        rect(GATPOLY, fingers[0] - 0.15, bottom, fingers[-1] + 0.15, top)
        middle = (bottom + top) / 2
        for x in fingers:
            rect(CONT, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    rect(METAL1, 1.85, -0.54, input_fingers[-1] + 0.15, -0.24)
    rect(METAL1, cascode_fingers[0] - 0.15, 11.24, cascode_fingers[-1] + 0.15, 11.54)

    # take sources and drains up to Metal2
    for x in input_strips[1::2]:
        via(METAL1, METAL2, x, 2.5, rows=3)
    for x in cascode_strips[1::2]:
        via(METAL1, METAL2, x, 8.5, rows=3)

    # carry source and output to the outer edge
    # Each bus is 1.6 um of Metal2, 3.2 mA at the kit's average DC current density of 2 mA/um, for
    # the 1.5 mA of one side.
    rect(METAL2, input_left + 0.05, 1.7, edge - 1.5, 3.3)
    port(METAL2, edge - 1.5, 1.7, edge, 3.3, source)
    rect(METAL2, cascode_left + 0.05, 7.7, edge - 1.5, 9.3)
    port(METAL2, edge - 1.5, 7.7, edge, 9.3, output)

    # tie cascode gates to the supply bus
    for x in cascode_fingers[:-1:4]:
        via(METAL1, METAL2, x + pitch / 2, 11.39)

    # place gate-source MIM and gate feed
    place(cells["cmim"], PAIR["mim_left"], -24.4)
    place(cells["rppd"], 1.95, -24.61)

    # bring the gate up to TopMetal1 and over to the MIM top plate
    # The route stays short and off the substrate, because every fF to ground on the gate costs S11.
    via(METAL1, TOPMETAL1, 2.2, -1.6, 2, 2)
    rect(METAL1, 1.85, -1.91, 2.55, -0.24)
    rect(TOPMETAL1, 1.15, -6.6, 3.25, -0.55)
    rect(TOPMETAL1, 1.15, -6.6, PAIR["mim_left"] + 1.3, -4.95)
    port(TOPMETAL1, 1.15, -3.0, 3.25, -1.0, gate)

    # feed the gate from the resistor top
    via(METAL1, METAL2, 2.2, -4.33)
    rect(METAL2, 2.05, -4.43, 2.35, -1.6)

    # join the sources to the MIM bottom plate on Metal5
    columns = [input_left + 1.8 + 2.0 * k for k in range(7)]
    for x in columns:
        via(METAL2, METAL5, x, 2.5, 2, 2)
    rect(METAL5, columns[0] - 1.0, -4.4, columns[-1] + 1.0, 3.0)


def draw_lna_pair():
    drawing = Drawing("lna_pair")
    cells = {
        "input": drawing.pcell("nmos", w=150e-6, l=0.13e-6, ng=30),
        "cascode": drawing.pcell("nmos", w=225e-6, l=0.13e-6, ng=45),
        "cmim": drawing.pcell("cmim", w=20e-6, l=20e-6),
        "rppd": drawing.pcell("rppd", w=0.5e-6, l=20e-6, b=0),
    }

    # draw the p side and its mirror
    _lna_pair_side(drawing, cells, -1, "gp", "sp", "outp")
    _lna_pair_side(drawing, cells, 1, "gn", "sn", "outn")

    # ring the devices with substrate ties
    outer = PAIR["outer"]
    row = drawing.pcell("ptap1", w=2 * outer * 1e-6, l=0.6e-6)
    column = drawing.pcell("ptap1", w=0.6e-6, l=15.9e-6)
    drawing.place(row, -outer, -3.5)
    drawing.place(row, -outer, 13.0)
    for x in (-outer, -0.3, outer - 0.6):
        drawing.place(column, x, -2.9)
    drawing.port(METAL1, -1.0, 13.15, 1.0, 13.45, "vss")

    # run the supply across the top, 1.6 um of Metal2 as the side buses
    drawing.rect(METAL2, -outer + 0.6, 11.2, outer - 0.6, 12.8)
    drawing.port(METAL2, -1.0, 11.2, 1.0, 12.8, "vdd")

    # join the gate feeds
    drawing.rect(METAL1, -2.43, -25.04, 2.43, -24.74)
    drawing.port(METAL1, -0.5, -25.04, 0.5, -24.74, "vg")
    return drawing


# tail mirror
def _tail_mirror_strips(origin, count, length):
    """Left edges of the Metal1 source and drain strips of a MOS PCell placed at x = origin."""
    return [origin + 0.07 + (length + 0.38) * index for index in range(count)]


def _tail_mirror_gates(origin, count, length):
    return [(origin + 0.34 + (length + 0.38) * index, origin + 0.34 + (length + 0.38) * index + length)
            for index in range(count)]


def _tail_mirror_strap(drawing, gates, y, upward=True):
    """Join gates with a GatPoly strap that starts at y, past their ends, with contacts on it."""
    bottom, top = (y, y + 0.32) if upward else (y - 0.32, y)
    drawing.rect(GATPOLY, gates[0][0], bottom, gates[-1][1], top)
    middle = (bottom + top) / 2

    # contact each gate, or the strap's middle below 0.3 um
    if gates[0][1] - gates[0][0] >= 0.3:
        centres = [(left + right) / 2 for left, right in gates]
    else:
        centres = [(gates[0][0] + gates[-1][1]) / 2]
    for x in centres:
        drawing.rect(CONT, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    return middle


def _tail_mirror_diode(drawing, origin, y, length, upward=True):
    """Tie both gates of an ng=2 PCell at (origin, y) to its middle strip, above or below the active."""
    strips = _tail_mirror_strips(origin, 3, length)
    gates = _tail_mirror_gates(origin, 2, length)
    middle = _tail_mirror_strap(drawing, gates, y + 5.18 if upward else y - 0.18, upward)
    left, right = strips[0] + 0.36, strips[2] - 0.2
    drawing.rect(METAL1, left, middle - 0.15, right, middle + 0.15)
    edge = y + 5 if upward else y
    drawing.rect(METAL1, strips[1], edge, strips[1] + 0.16, middle)
    return (left + right) / 2, middle


def _tail_mirror_vias(drawing, strips, y, rows=3):
    for strip in strips:
        drawing.via(METAL1, METAL2, strip + 0.08, y, columns=1, rows=rows)


def draw_tail_mirror():
    drawing = Drawing("tail_mirror")
    length = 0.5
    unit = drawing.pcell("nmos", w=10e-6, l=length * 1e-6, ng=2)
    single = drawing.pcell("nmos", w=5e-6, l=length * 1e-6, ng=1)

    # Place the mirror row on a common centroid
    # The row has 65 strips at a 0.88 um pitch. Odd strips are vss and even ones drain the tail, but the
    # reference unit sits at the centre on strip 32 and the two sink fingers close the row on strips 0 and 64.
    # Two fingers that share a drain strip must be one device, so only the row's ends can take a lone finger.
    strips = _tail_mirror_strips(-0.07, 65, length)
    gates = _tail_mirror_gates(-0.07, 64, length)
    drawing.place(single, strips[0] - 0.07, 0)
    drawing.place(single, strips[63] - 0.07, 0)
    for index in range(1, 63, 2):
        drawing.place(unit, strips[index] - 0.07, 0)
    row_left, row_right = strips[0] - 0.07, strips[64] + 0.23

    # Add dummy units beyond a diffusion break
    # A dummy cannot share the sink drain strip, so each end unit stands on its own active with every
    # terminal on vss, and the LVS drops it as a shorted dummy.
    dummies = [row_left - 0.3 - 2.06, row_right + 0.3]
    dummy_strips = []
    for origin in dummies:
        drawing.place(unit, origin, 0)
        _tail_mirror_diode(drawing, origin, 0, length)
        dummy_strips += _tail_mirror_strips(origin, 3, length)

    # Strap tail and sink gates to vbn above the row
    _tail_mirror_strap(drawing, gates[:31], 5.18)
    _tail_mirror_strap(drawing, gates[33:], 5.18)
    drawing.rect(METAL1, strips[0] + 0.38, 5.19, strips[64] - 0.22, 5.49)

    # Tie the reference gates to its drain below the row
    iref_x = strips[32] + 0.08
    _tail_mirror_diode(drawing, strips[31] - 0.07, 0, length, upward=False)
    drawing.via(METAL1, METAL3, iref_x, -0.65)

    # Size the tail and vss buses
    # Metal2 carries 2 mA/um and Via1 0.4 mA a cut (the kit's LEF technology data, DCCURRENTDENSITY),
    # so 2.1 um buses take the 3 mA tail and its vss return with margin, three cuts a strip.
    drawing.rect(METAL2, -4.45, 0.15, 59.0, 2.25)
    drawing.rect(METAL2, strips[2] - 0.3, 2.75, 62.5, 4.85)
    _tail_mirror_vias(drawing, strips[1:64:2] + dummy_strips, 1.2)
    _tail_mirror_vias(drawing, strips[2:31:2] + strips[34:63:2], 3.8)

    # Bring the sink drains out on a pd line
    for strip in (strips[0], strips[64]):
        drawing.rect(METAL1, strip, 5, strip + 0.16, 6.3)
        drawing.via(METAL1, METAL2, strip + 0.08, 6.3, columns=1, rows=1)
    drawing.rect(METAL2, strips[0] - 0.05, 6.1, strips[64] + 0.21, 6.5)

    # Surround the row with substrate ties
    tap = drawing.pcell("ptap1", w=65.6e-6, l=1e-6)
    drawing.place(tap, -4.6, -2.6)
    drawing.place(tap, -4.6, 7.0)
    drawing.rect(METAL2, -4.45, -2.45, -3.45, 7.85)
    for y in (-2.1, 7.5):
        drawing.via(METAL1, METAL2, -3.95, y)

    # Place the MIMs below the row
    cap = drawing.pcell("cmim", w=30e-6, l=30e-6)
    cap_y = -34.6
    filter_x, bypass_x = -2.86, 29.34
    drawing.place(cap, filter_x, cap_y)
    drawing.place(cap, bypass_x, cap_y)

    # Join the bottom plates to the lower tie row
    for x in (2.0, 40.0):
        drawing.rect(METAL5, x - 0.5, cap_y + 30.5, x + 0.5, -1.8)
        drawing.via(METAL1, METAL5, x, -2.1)

    # Join the filter MIM's top plate to the vbn line
    vbn_x = 10.0
    drawing.via(METAL1, TOPMETAL1, vbn_x, 5.5)
    drawing.rect(TOPMETAL1, vbn_x - 1.05, cap_y + 29.0, vbn_x + 1.05, 6.55)

    # Place the reference filter resistor above the row
    band = 17.5
    filter_resistor = drawing.pcell("rppd", w=0.5e-6, l=20e-6, b=0)
    drawing.place(filter_resistor, vbn_x - 0.25, band)
    drawing.via(METAL1, METAL3, vbn_x, band - 0.44)
    drawing.via(METAL1, METAL3, vbn_x, band + 20.44)
    drawing.rect(METAL3, vbn_x - 0.35, 5.5, vbn_x + 0.35, band - 0.44)
    drawing.rect(METAL3, vbn_x - 0.35, band + 20.09, iref_x + 0.35, band + 20.79)
    drawing.rect(METAL3, iref_x - 0.35, -0.95, iref_x + 0.35, band + 20.79)

    # Place the pMOS mirror on one active, gates shared
    # The 12 drain strips run vg, pd, vg, vg, pd, vg, vg, pd, vg, vg, pd, vg, so the 8 fingers of pd
    # and the 16 of vg share one centroid. Even strips are vdd.
    mirror_x = 36.0
    fingers = 24
    pmos = drawing.pcell("pmos", w=5e-6 * fingers, l=length * 1e-6, ng=fingers)
    drawing.place(pmos, mirror_x, band)
    pstrips = _tail_mirror_strips(mirror_x, fingers + 1, length)
    pd_strips = [pstrips[index] for index in (3, 9, 15, 21)]
    vg_strips = [pstrips[index] for index in (1, 5, 7, 11, 13, 17, 19, 23)]
    middle = _tail_mirror_strap(drawing, _tail_mirror_gates(mirror_x, fingers, length), band + 5.18)
    drawing.rect(METAL1, mirror_x - 0.9, middle - 0.15, pstrips[-1] - 0.2, middle + 0.15)
    for strip in pd_strips:
        drawing.rect(METAL1, strip, band + 4.9, strip + 0.16, middle)

    # Tie the NWell to vdd
    ntap = drawing.pcell("ntap1", w=1e-6, l=5e-6)
    taps = [mirror_x - 2.2, pstrips[-1] + 1.23]
    for x in taps:
        drawing.place(ntap, x, band)
    drawing.rect(NWELL, mirror_x - 2.8, band - 0.6, taps[1] + 1.6, band + 5.9)

    # Run the vdd and vg buses over the pMOS
    drawing.rect(METAL2, mirror_x - 2.2, band + 0.3, taps[1] + 1.06, band + 2.3)
    _tail_mirror_vias(drawing, pstrips[0::2], band + 1.3)
    for x in taps:
        drawing.via(METAL1, METAL2, x + 0.5, band + 1.3, columns=2, rows=3)
    vg_x = 52.5
    drawing.rect(METAL2, vg_strips[0] - 0.2, band + 2.8, vg_strips[-1] + 0.36, band + 4.6)
    _tail_mirror_vias(drawing, vg_strips, band + 3.7)

    # Route pd from the row to the pMOS gates
    drawing.rect(METAL2, 32.0, 6.1, 33.0, band + 5.54)
    drawing.rect(METAL2, 32.0, band + 5.14, mirror_x - 0.3, band + 5.54)
    drawing.via(METAL1, METAL2, mirror_x - 0.6, middle, columns=1, rows=1)

    # Place the tail replica between the tie row and the pMOS
    # Even strips are vss and run down to the tie row, odd strips are x.
    low = 9.0
    replica_tail = drawing.pcell("nmos", w=50e-6, l=length * 1e-6, ng=10)
    drawing.place(replica_tail, mirror_x, low)
    xstrips = _tail_mirror_strips(mirror_x, 11, length)
    _tail_mirror_strap(drawing, _tail_mirror_gates(mirror_x, 10, length), low + 5.18)
    drawing.rect(METAL1, xstrips[0] + 0.38, low + 5.19, xstrips[-1] - 0.22, low + 5.49)
    for strip in xstrips[0::2]:
        drawing.rect(METAL1, strip, 7.5, strip + 0.16, low)

    # Bring vbn up from the row's gate line on Metal3, between two row strips
    vbn_riser = strips[45] + 0.52
    bottom = drawing.via(METAL1, METAL3, vbn_riser, 5.34, columns=1, rows=1)
    top = drawing.via(METAL1, METAL3, vbn_riser, low + 5.34, columns=1, rows=1)
    drawing.rect(METAL3, bottom.left, bottom.bottom, bottom.right, top.top)
    for y in (5.34, low + 5.34):
        drawing.rect(METAL2, vbn_riser - 0.2, y - 0.2, vbn_riser + 0.2, y + 0.2)

    # Place the input replica beside it
    # A single 0.13 um gate is too short for a contact, so a poly pad takes one above the active.
    input_x, input_y = 47.0, 11.0
    replica_input = drawing.pcell("nmos", w=2.5e-6, l=0.13e-6, ng=1)
    drawing.place(replica_input, input_x, input_y)
    source, drain = _tail_mirror_strips(input_x, 2, 0.13)
    gate = input_x + 0.34 + 0.065
    drawing.rect(GATPOLY, gate - 0.18, input_y + 2.68, gate + 0.18, input_y + 3.0)
    drawing.rect(CONT, gate - 0.08, input_y + 2.76, gate + 0.08, input_y + 2.92)
    drawing.rect(METAL1, gate - 0.13, input_y + 2.69, drain + 0.16, input_y + 2.99)
    drawing.rect(METAL1, drain, input_y + 2.5, drain + 0.16, input_y + 2.99)

    # Join x on Metal2
    drawing.rect(METAL2, xstrips[1] - 0.1, 11.0, source + 0.25, 12.0)
    _tail_mirror_vias(drawing, xstrips[1::2] + [source], 11.5, rows=1)

    # Join the input replica and the bypass MIM to vg
    drawing.rect(METAL1, drain, input_y + 1.7, vg_x, input_y + 2.1)
    drawing.via(METAL1, TOPMETAL1, vg_x, input_y + 1.9)
    drawing.via(METAL2, TOPMETAL1, vg_x, band + 3.7)
    drawing.rect(TOPMETAL1, vg_x - 1.05, cap_y + 29.0, vg_x + 1.05, band + 4.75)

    # Label the ports
    drawing.port(METAL3, iref_x - 0.35, band + 10.0, iref_x + 0.35, band + 11.0, "iref")
    drawing.port(METAL2, 61.5, 2.75, 62.5, 4.85, "tail")
    drawing.port(METAL2, 50.0, band + 2.8, 51.0, band + 4.6, "vg")
    drawing.port(METAL3, vbn_x - 0.35, 9.0, vbn_x + 0.35, 10.0, "vbn")
    drawing.port(METAL2, mirror_x - 2.2, band + 0.3, mirror_x - 1.2, band + 2.3, "vdd")
    drawing.port(METAL2, -4.45, 0.15, -3.45, 2.25, "vss")
    return drawing


# bank switches
def _bank_switch_boxes(drawing, cell, layer):
    region = db.Region(cell.begin_shapes_rec(drawing.layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(drawing.layout.dbu) for polygon in region.each()),
                  key=lambda box: box.left)


def _bank_switch_bit(drawing, bit, switch, comb, edge):
    """One bit from edge on, ap and its bias above the switch, an and its bias below as a mirror image."""
    actives = _bank_switch_boxes(drawing, switch, ACTIV)
    active = db.DBox(actives[0].left, actives[0].bottom, actives[-1].right, actives[-1].top)
    strips = _bank_switch_boxes(drawing, switch, METAL1)
    gates = _bank_switch_boxes(drawing, switch, GATPOLY)
    x0 = edge + max(0.0, 3.095 - active.right)
    drawing.place(switch, x0, 0)
    shift = x0
    height = active.height()
    gate_top = gates[0].top - height
    right = x0 + active.right

    # Keep each comb 0.6 um out from the gate strap. Closer in, its edge runs beside the ends
    # of the other side's strips and adds more coupling from ap to an than it saves to ground.
    comb_bottom = gate_top + 0.6
    comb_top = comb_bottom + comb
    row = max(gate_top + 0.9, comb_top + 0.35)

    # columns of the bias devices
    gate_x = right + 0.35
    pull_x = gate_x - 3.215
    diode_x = pull_x + 1.58
    feed_x = diode_x + 1.2
    tap_x = feed_x + 1.37
    feed_wire_x = feed_x + 1.12
    small = {"w": 0.15e-6, "l": 0.13e-6, "ng": 1}
    nmos = drawing.pcell("nmos", **small)
    pmos = drawing.pcell("pmos", **small)
    ntap = drawing.pcell("ntap1", w=1e-6, l=1e-6)
    ptap = drawing.pcell("ptap1", w=1e-6, l=1e-6)

    for side, net in ((1, f"ap{bit}"), (-1, f"an{bit}")):
        # Distances are taken out from the active edge, so that both sides stay on the grid.
        def at(distance):
            return height + distance if side > 0 else -distance

        def rect(layer, x1, y1, x2, y2):
            return drawing.rect(layer, x1, at(y1), x2, at(y2))

        def device(cell, x, y, size):
            drawing.place(cell, x, at(y) if side > 0 else at(y) - size)

        # strap the gates and contact them beyond the last finger
        rect(GATPOLY, shift + gates[0].left, gate_top - 0.01, gate_x + 0.15, gate_top + 0.16)
        drawing.via(GATPOLY, METAL1, gate_x, at(gate_top + 0.15), 1, 1)
        drawing.via(METAL1, METAL3, gate_x, at(gate_top + 0.15), 1, 1)
        rect(METAL1, gate_x - 0.15, gate_top, gate_x + 0.15, gate_top + 0.3)
        rect(METAL2, gate_x - 0.3, gate_top + 0.03, gate_x + 0.3, gate_top + 0.27)

        # join this side's strips in a comb
        mine = [box for index, box in enumerate(strips) if index % 2 == (0 if side > 0 else 1)]
        for box in mine:
            rect(METAL1, shift + box.left, -0.05, shift + box.right, comb_bottom + 0.01)
        comb_left = min(shift + mine[0].left, pull_x + 0.64)
        comb_right = max(shift + mine[-1].right, diode_x + 0.565)
        drawing.port(METAL1, comb_left, at(comb_bottom), comb_right, at(comb_top), net)

        # pull-down to vss, gate on the code line
        device(nmos, pull_x, row, 0.3)
        rect(GATPOLY, pull_x + 0.37, row + 0.3, pull_x + 0.5, row + 0.5)
        drawing.via(GATPOLY, METAL1, pull_x + 0.435, at(row + 0.6), 1, 1)
        rect(METAL1, pull_x + 0.64, comb_top - 0.01, pull_x + 0.8, row + 0.1)
        drawing.via(METAL1, METAL2, pull_x + 0.15, at(row + 0.15), 1, 1)
        rect(METAL1, pull_x + 0.005, row - 0.02, pull_x + 0.295, row + 0.32)

        # diode from the comb to the feed
        device(pmos, diode_x, row, 0.3)
        rect(GATPOLY, diode_x + 0.37, row - 0.3, diode_x + 0.5, row - 0.1)
        drawing.via(GATPOLY, METAL1, diode_x + 0.435, at(row - 0.4), 1, 1)
        rect(METAL1, diode_x + 0.07, comb_top - 0.01, diode_x + 0.565, row - 0.32)
        rect(METAL1, diode_x + 0.07, row - 0.33, diode_x + 0.23, row + 0.1)
        drawing.via(METAL1, METAL2, diode_x + 0.72, at(row + 0.15), 1, 1)
        rect(METAL1, diode_x + 0.575, row - 0.02, diode_x + 0.865, row + 0.32)
        rect(METAL2, diode_x + 0.72, row + 0.03, feed_wire_x + 0.1, row + 0.23)

        # code line from the pull-down gate to the switch gate
        line = (pull_x + 0.305, at(row + 0.52), gate_x + 0.145, at(row + 0.68))
        if side > 0:
            drawing.port(METAL1, *line, f"code{bit}")
        else:
            drawing.rect(METAL1, *line)
        drawing.via(METAL1, METAL3, gate_x, at(row + 0.6), 1, 1)
        rect(METAL2, gate_x - 0.3, row + 0.48, gate_x + 0.3, row + 0.72)
        rect(METAL3, gate_x - 0.1, gate_top + 0.15, gate_x + 0.1, row + 0.6)

        # well tie and NWell of the pMOS
        device(ntap, tap_x, row - 0.1, 1.0)
        drawing.via(METAL1, METAL3, tap_x + 0.5, at(row + 0.4), 2, 2)
        rect(NWELL, diode_x - 0.31, row - 0.34, tap_x + 1.24, row + 1.14)

        # substrate tie above the pull-down
        device(ptap, pull_x - 0.2, row + 0.9, 1.0)
        drawing.via(METAL1, METAL2, pull_x + 0.3, at(row + 1.4), 1, 1)

    # feed pMOS, above only
    drawing.place(pmos, feed_x, height + row)
    drawing.rect(GATPOLY, feed_x + 0.37, height + row + 0.3, feed_x + 0.5, height + row + 0.5)
    drawing.via(GATPOLY, METAL1, feed_x + 0.435, height + row + 0.6, 1, 1)
    drawing.rect(METAL1, diode_x + 0.64, height + row + 0.02, feed_x + 0.23, height + row + 0.28)
    drawing.rect(METAL1, feed_x + 0.64, height + row + 0.02, tap_x + 0.5, height + row + 0.28)
    drawing.rect(METAL2, feed_wire_x - 0.1, -row - 0.23, feed_wire_x + 0.1, height + row + 0.23)

    return {"left": min(x0, pull_x - 0.23), "right": tap_x + 1.24, "top": height + row, "bottom": -row,
            "vss": pull_x + 0.15, "vdd": tap_x + 0.5}


def _bank_switch_device(drawing, bit, fingers):
    """Bit k's switch, 2^k fingers of bit 0's, as two halves when it has more than one finger."""
    if fingers == 1:
        return drawing.pcell("nmos", w=BANK_FINGER, l=0.13e-6, ng=1)

    # Two halves side by side alternate the strips across the gap, so that ap and an each get
    # one outer strip and the same diffusion. One device with an even finger count would give
    # ap both outer strips.
    half = drawing.pcell("nmos", w=BANK_FINGER * fingers / 2, l=0.13e-6, ng=fingers // 2)
    device = drawing.layout.create_cell(f"bank_switch_bit{bit}")
    width = half.dbbox().width()
    for x in (0.0, width + BANK_GAP):
        device.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DVector(x, 0.0))))
    return device


# Each finger is 2.85 um wide. The halves' active areas stand 0.3 um apart.
BANK_FINGER = 2.85e-6
BANK_GAP = 0.3


def draw_bank_switch():
    drawing = Drawing("bank_switch")

    # Combs are sized for 0.3 V peak a side at 2.44 GHz, which drives 0.52 mA rms through
    # bit 3. The SG13G2 Process Specification (current densities) allows 0.36 mA on a Metal1
    # line up to 0.36 um wide and 1 mA/um above, so bit 3 takes 0.52 um and the others 0.16 um.
    switches = [(3, 8, 0.52), (2, 4, 0.16), (1, 2, 0.16), (0, 1, 0.16)]

    # place the bits in bit order
    bits = []
    edge = 0.0
    for bit, fingers, comb in switches:
        switch = _bank_switch_device(drawing, bit, fingers)
        placed = _bank_switch_bit(drawing, bit, switch, comb, edge)
        bits.append(placed)
        edge = placed["right"] + 1.2
    left = min(placed["left"] for placed in bits) - 1.0
    right = max(placed["right"] for placed in bits) + 1.0

    # The rails carry only nA of leakage, against 2 mA/um on Metal2 and Metal3 in the SG13G2
    # Process Specification (current densities), so they are drawn narrow.
    top = max(placed["top"] for placed in bits) + 2.2
    bottom = min(placed["bottom"] for placed in bits) - 2.2
    for side, rail, end in ((1, top, "top"), (-1, bottom, "bottom")):
        vss = (left, rail, right, rail + side * 0.3)
        vdd = (left, rail + side * 0.7, right, rail + side * 1.0)
        if side > 0:
            drawing.port(METAL2, *vss, "vss")
            drawing.port(METAL3, *vdd, "vdd")
        else:
            drawing.rect(METAL2, *vss)
            drawing.rect(METAL3, *vdd)
        for placed in bits:
            row = placed[end] + side * 0.15
            drawing.rect(METAL2, placed["vss"] - 0.1, row, placed["vss"] + 0.1, rail + side * 0.15)
            drawing.rect(METAL3, placed["vdd"] - 0.15, row, placed["vdd"] + 0.15, rail + side * 0.85)

    # join the rails of both sides at the ends
    drawing.rect(METAL2, left, bottom - 0.3, left + 0.3, top + 0.3)
    drawing.rect(METAL3, right - 0.3, bottom - 1.0, right, top + 1.0)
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
