"""Known-answer tests of the latch-up and wide-metal measurements"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import klayout.db as db  # noqa: E402

import rules  # noqa: E402

METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(tmp_path, shapes, name="case"):
    """A GDS of one cell from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(rules.ACTIV, x1, y1, x2, y2), (rules.PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1),
            (rules.CONT, x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3)]


def figures(path):
    return rules.measure([path])


# latch-up tie distance

def test_tie_distance_within_limit(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1) + [(rules.ACTIV, 10, 0, 19, 1)])
    assert figures(path)["tie_distance_max_um"] == pytest.approx(18.0, abs=0.01)


def test_tie_distance_past_limit(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1) + [(rules.ACTIV, 10, 0, 22, 1)])
    assert figures(path)["tie_distance_max_um"] == pytest.approx(21.0, abs=0.01)


def test_tie_distance_diagonal(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1) + [(rules.ACTIV, 4, 5, 5, 6)])
    assert figures(path)["tie_distance_max_um"] == pytest.approx((4 ** 2 + 5 ** 2) ** 0.5, abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_tie_distance_takes_the_farthest_area_in_either_order(tmp_path, order):
    areas = [(rules.ACTIV, 5, 0, 6, 1), (rules.ACTIV, 15, 0, 16, 1)]
    if order:
        areas.reverse()
    path = write(tmp_path, tie(0, 0, 1, 1) + areas)
    assert figures(path)["tie_distance_max_um"] == pytest.approx(15.0, abs=0.01)


def test_tie_distance_takes_the_nearest_tie(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1) + tie(30, 0, 31, 1) + [(rules.ACTIV, 17, 0, 18, 1)])
    assert figures(path)["tie_distance_max_um"] == pytest.approx(13.0, abs=0.01)


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(rules.ACTIV, 20, 0, 21, 1), (rules.PSD, 19.9, -0.1, 21.1, 1.1),
                                (rules.ACTIV, 10, 0, 11, 1)]
    assert figures(write(tmp_path, shapes))["tie_distance_max_um"] == pytest.approx(10.0, abs=0.01)


def test_nplus_in_nwell_is_left_out(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(rules.ACTIV, 30, 0, 31, 1), (rules.NWELL, 29, -1, 32, 2), (rules.ACTIV, 3, 0, 4, 1)]
    assert figures(write(tmp_path, shapes))["tie_distance_max_um"] == pytest.approx(3.0, abs=0.01)


def test_no_tie_at_all_is_infinite(tmp_path):
    path = write(tmp_path, [(rules.ACTIV, 0, 0, 1, 1)])
    assert figures(path)["tie_distance_max_um"] == float("inf")


# wide-metal spacing

@pytest.mark.parametrize("layer, width, space, found", [
    (METAL1, 0.5, 0.20, 1), (METAL1, 0.5, 0.23, 0),
    (METAL2, 0.5, 0.23, 1), (METAL2, 0.5, 0.25, 0),
])
@pytest.mark.parametrize("wide_side", ["left", "right"])
def test_wide_line_spacing(tmp_path, layer, width, space, found, wide_side):
    narrow = 0.2
    if wide_side == "left":
        shapes = [(layer, 0, 0, width, 5), (layer, width + space, 0, width + space + narrow, 2)]
    else:
        shapes = [(layer, 0, 0, narrow, 2), (layer, narrow + space, 0, narrow + space + width, 5)]
    assert figures(write(tmp_path, shapes))["wide_space_violations"] == found


def test_narrow_lines_at_narrow_spacing_pass(tmp_path):
    shapes = [(METAL1, 0, 0, 0.2, 5), (METAL1, 0.38, 0, 0.58, 5)]
    assert figures(write(tmp_path, shapes))["wide_space_violations"] == 0


def test_short_run_beside_wide_line_passes(tmp_path):
    shapes = [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.7, 0, 0.9, 0.8)]
    assert figures(write(tmp_path, shapes))["wide_space_violations"] == 0


def test_narrow_branch_of_a_wide_line_keeps_the_narrow_rule(tmp_path):
    shapes = [(METAL1, 0, 0, 2, 2), (METAL1, 0.9, 2, 1.1, 6), (METAL1, 1.3, 2.5, 1.5, 6)]
    assert figures(write(tmp_path, shapes))["wide_space_violations"] == 0


@pytest.mark.parametrize("space, found", [(0.5, 1), (0.65, 0)])
@pytest.mark.parametrize("wide_side", ["left", "right"])
def test_very_wide_line_spacing(tmp_path, space, found, wide_side):
    big, other = (0, 0, 12, 12), (12 + space, 0, 24 + space, 12)
    if wide_side == "right":
        big, other = (0, 0, 0.3, 12), (0.3 + space, 0, 12.3 + space, 12)
    shapes = [(METAL3,) + big, (METAL3,) + other]
    assert figures(write(tmp_path, shapes))["wide_space_violations"] == found


@pytest.mark.parametrize("space, found", [(4.5, 1), (5.2, 0)])
@pytest.mark.parametrize("wide_side", ["left", "right"])
def test_top_metal_spacing(tmp_path, space, found, wide_side):
    if wide_side == "left":
        shapes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 6 + space, 0, 8 + space, 60)]
    else:
        shapes = [(TOPMETAL2, 0, 0, 2, 60), (TOPMETAL2, 2 + space, 0, 8 + space, 60)]
    assert figures(write(tmp_path, shapes))["wide_space_violations"] == found


# unreadable input

def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no such GDS file"):
        rules.measure([tmp_path / "absent.gds"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream at all")
    with pytest.raises(rules.RuleError, match="not a readable GDS file"):
        rules.measure([path])


def test_no_arguments_fail():
    with pytest.raises(rules.RuleError, match="usage"):
        rules.main([])


def test_netlist_names_the_cells_measured(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt lna_pair gp gn\n.ends\n.SUBCKT bank_switch ap3 an3\n.ends\n")
    paths = rules.drawn_cells(netlist)
    assert [Path(path).name for path in paths] == ["lna_pair.gds", "bank_switch.gds"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no netlist"):
        rules.main(["--netlist", str(tmp_path / "absent.spice")])


def test_netlist_without_cells_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing here\n")
    with pytest.raises(rules.RuleError, match="defines no cell"):
        rules.main(["--netlist", str(netlist)])
