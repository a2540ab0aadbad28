# Finger merge tests
from pathlib import Path

import pytest

from layout.merge import MergeError, merge, value

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_"):
            parameters = dict(word.split("=", 1) for word in words[6:])
            found[words[0]] = (words[1:5], {key: value(text) if key != "pre_layout" else text
                                             for key, text in parameters.items()})
    return found


@pytest.fixture(scope="module")
def merged():
    text, before, after = merge((CASES / "merge_fingers.spice").read_text())
    return text, before, after


def test_counts(merged):
    _, before, after = merged
    assert (before, after) == (6, 4)


def test_three_fingers_one_swapped_join(merged):
    nets, parameters = devices(merged[0])["X0"]
    assert nets == ["a", "g", "b", "vss"]
    assert parameters["ng"] == 3
    assert parameters["w"] == pytest.approx(3e-6)
    # X2 has drain and source swapped, so its 0.5p drain area counts on the source side
    assert parameters["ad"] == pytest.approx(0.2e-12 + 0.2e-12 + 0.2e-12)
    assert parameters["as"] == pytest.approx(0.3e-12 + 0.1e-12 + 0.5e-12)
    assert parameters["pd"] == pytest.approx(1.4e-6 * 3)
    assert parameters["ps"] == pytest.approx(2.2e-6 + 1.2e-6 + 3.0e-6)


def test_other_gate_length_and_width_stay_apart(merged):
    found = devices(merged[0])
    assert found["X3"][0][1] == "h" and found["X3"][1]["ng"] == 1
    assert found["X4"][1]["l"] == pytest.approx(0.5e-6) and found["X4"][1]["ng"] == 1
    assert found["X5"][1]["w"] == pytest.approx(2e-6) and found["X5"][1]["ng"] == 1
    assert "X1" not in found and "X2" not in found


def test_other_lines_kept(merged):
    lines = merged[0].splitlines()
    for line in ("X6 a b vss rppd l=20u w=0.5u b=0", "Cw0 a g 1.5e-16", "Cw1 b vss 2.25e-16",
                 ".subckt pair a b g h vss", ".ends pair"):
        assert line in lines


def test_garbled_line_fails():
    with pytest.raises(MergeError):
        merge((CASES / "merge_garbled.spice").read_text())


def test_parameter_without_value_fails():
    with pytest.raises(MergeError):
        merge("X0 a g b vss sg13_lv_nmos w=1u l=0.13u ad\n")


def test_two_fingers_into_one_device():
    text, before, after = merge((CASES / "merge_two_fingers.spice").read_text())
    assert (before, after) == (2, 1)
    nets, parameters = devices(text)["X0"]
    assert nets == ["d", "g", "s", "vss"]
    assert parameters["ng"] == 2
    assert parameters["w"] == pytest.approx(5e-6)
    assert parameters["ad"] == pytest.approx(0.6e-12)
    assert parameters["ps"] == pytest.approx(4.0e-6)
