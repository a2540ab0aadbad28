# Latch-up and wide-metal measurements
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

ROOT = Path(__file__).resolve().parent.parent

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)

# Tie distance limit of LU.b, in um
TIE_DISTANCE = 20.0

# Grid on which the N+ area is sampled, in um. The greatest distance is then exact to
# half the cell's diagonal, 0.036 um, which the vertices of every N+ shape tighten further.
GRID = 0.05

# Wide-metal spacing rules: layer, width above which a line is wide, run above which
# the rule applies, and the least space beside the wide line, all in um
WIDE_RULES = [
    ("Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal1", (8, 0), 10.0, 10.0, 0.60),
    ("Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.00),
]


class RuleError(RuntimeError):
    """A layout that could not be measured."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable GDS file ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def boxes(area, dbu):
    """Manhattan area as an array of boxes (x1, y1, x2, y2) in um."""
    found = []
    for polygon in area.each():
        for part in polygon.decompose_trapezoids():
            box = part.bbox()
            if part.area() != box.area():
                raise RuleError("a substrate tie is not Manhattan")
            found.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return np.array(found, dtype=float).reshape(-1, 4)


def sample_points(area, dbu):
    """Points of an area: its vertices and the centres of a fine grid over it."""
    points = []
    for polygon in area.each():
        points += [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
        bounds = polygon.bbox()
        xs = np.arange(bounds.left * dbu + GRID / 2, bounds.right * dbu, GRID)
        ys = np.arange(bounds.bottom * dbu + GRID / 2, bounds.top * dbu, GRID)
        grid_x, grid_y = np.meshgrid(xs, ys)
        inside = [polygon.inside(db.Point(round(x / dbu), round(y / dbu))) for x, y in zip(grid_x.ravel(), grid_y.ravel())]
        points += [(x, y) for x, y, keep in zip(grid_x.ravel(), grid_y.ravel(), inside) if keep]
    return np.array(points, dtype=float).reshape(-1, 2)


def distance_to_boxes(points, ties):
    """Distance from each point to the nearest box."""
    nearest = np.full(len(points), np.inf)
    for x1, y1, x2, y2 in ties:
        dx = np.maximum(np.maximum(x1 - points[:, 0], points[:, 0] - x2), 0)
        dy = np.maximum(np.maximum(y1 - points[:, 1], points[:, 1] - y2), 0)
        nearest = np.minimum(nearest, np.hypot(dx, dy))
    return nearest


def latchup_distance(layout, top):
    """Greatest distance from any part of an N+ area outside an NWell to a substrate tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    contacts = region(layout, top, CONT)
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return float("inf")
    points = sample_points(nplus, dbu)
    return float(distance_to_boxes(points, boxes(ties, dbu)).max())


def wide_spacing(layout, top, layer, width, run, space):
    """Places where a line wider than width has a neighbour closer than space over a
    parallel run longer than run, as (least space found, count)."""
    dbu = layout.dbu
    metal = region(layout, top, layer)
    if metal.is_empty():
        return None, 0
    half = round(width / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, 0
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                              round(run / dbu), None)
    boundary = wide.edges()
    least, count = None, 0
    for pair in pairs.each():
        if (db.Edges([pair.first, pair.second]) & boundary).length() == 0:
            continue
        gap = pair.distance() * dbu
        least = gap if least is None else min(least, gap)
        count += 1
    return least, count


def measure(paths):
    figures = {}
    worst_tie = 0.0
    violations = 0
    for path in paths:
        layout, top = load(path)
        name = top.name
        print(f"# measuring {name} from {path}", file=sys.stderr, flush=True)
        tie = latchup_distance(layout, top)
        figures[f"{name}_tie_distance_um"] = tie
        worst_tie = max(worst_tie, tie)
        for label, layer, width, run, space in WIDE_RULES:
            least, count = wide_spacing(layout, top, layer, width, run, space)
            if count:
                print(f"# {name}: {count} places on {label} closer than {space} um beside a line wider than "
                      f"{width} um over more than {run} um, least {least:.3f} um", file=sys.stderr, flush=True)
            violations += count
    figures["tie_distance_max_um"] = worst_tie
    figures["wide_space_violations"] = violations
    return figures


def drawn_cells(netlist):
    """The GDS of every cell that the extracted netlist defines, so that the figures belong to
    exactly the cells under sign-off."""
    path = Path(netlist)
    if not path.is_file():
        raise RuleError(f"no netlist at {netlist}")
    names = [line.split()[1] for line in path.read_text().splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if not names:
        raise RuleError(f"{netlist} defines no cell")
    return [str(ROOT / "build" / "layout" / f"{name}.gds") for name in names]


def main(arguments):
    if arguments[:1] == ["--netlist"] and len(arguments) == 2:
        arguments = drawn_cells(arguments[1])
    if not arguments or arguments[0].startswith("-"):
        raise RuleError("usage: rules.py GDS [GDS ...] or rules.py --netlist NETLIST")
    for name, value in measure(arguments).items():
        print(f"{name} = {value:.10g}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RuleError as error:
        print(f"rules failed: {error}", file=sys.stderr)
        sys.exit(1)
