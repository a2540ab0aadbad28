"""Measurement known-answer tests"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from navrell import measure

CASES = Path(__file__).parent / "cases"


def simulate(deck, folder):
    copy = folder / deck
    shutil.copy(CASES / deck, copy)
    done = subprocess.run(["ngspice", "-b", copy.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def excitation(table):
    return (measure.column(table, "v(inp)"), measure.column(table, "v(inn)"),
            -measure.column(table, "i(vtp)"), -measure.column(table, "i(vtn)"))


def test_matched_resistor_has_no_reflection(tmp_path):
    print("simulating a matched 100 ohm differential resistor")
    simulate("matched_resistor.sp", tmp_path)
    names = ["v(inp)", "v(inn)", "i(vtp)", "i(vtn)"]
    first = measure.read_table(tmp_path / "side_p.txt", names)
    second = measure.read_table(tmp_path / "side_n.txt", names)
    s11 = measure.sdd11_db(excitation(first), excitation(second))
    assert measure.worst(s11, "max") < -30


def test_mismatched_resistor_reflects(tmp_path):
    print("checking that 200 ohm across the pair gives Sdd11 = 20 log(1/3)")
    deck = (CASES / "matched_resistor.sp").read_text().replace("rload inp inn 100", "rload inp inn 200")
    (tmp_path / "double.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "double.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=120)
    names = ["v(inp)", "v(inn)", "i(vtp)", "i(vtn)"]
    first = measure.read_table(tmp_path / "side_p.txt", names)
    second = measure.read_table(tmp_path / "side_n.txt", names)
    s11 = measure.sdd11_db(excitation(first), excitation(second))
    assert np.allclose(s11, 20 * math.log10(1 / 3), atol=0.01)


def test_attenuator_noise_figure_is_its_loss(tmp_path):
    print("simulating a differential 3 dB attenuator at 290 K")
    simulate("attenuator_3db.sp", tmp_path)
    first = measure.read_table(tmp_path / "side_p.txt", ["v(outp)", "v(outn)"])
    second = measure.read_table(tmp_path / "side_n.txt", ["v(outp)", "v(outn)"])
    noise = measure.read_table(tmp_path / "noise.txt", ["onoise_spectrum"])
    transfer_p = measure.column(first, "v(outp)") - measure.column(first, "v(outn)")
    transfer_n = measure.column(second, "v(outp)") - measure.column(second, "v(outn)")
    nf = measure.noise_figure_db(np.abs(measure.column(noise, "onoise_spectrum")), transfer_p, transfer_n, 50)
    assert np.all(np.abs(nf - 3.0) < 0.1)


def test_noise_below_the_source_share_fails():
    with pytest.raises(measure.MeasurementError):
        measure.noise_figure_db(np.array([1e-9]), np.array([1.0]), np.array([1.0]), 50)


def test_peak_found_at_its_frequency():
    frequency = np.arange(2.2e9, 2.7e9 + 1, 1e6)
    for centre in (2.437e9, 2.611e9):
        response = 1 / np.abs(1 + 2j * 5 * (frequency - centre) / centre)
        assert measure.peak_frequency(frequency, response) == pytest.approx(centre, abs=1)


def test_peak_at_the_grid_edge_fails():
    frequency = np.arange(2.2e9, 2.7e9 + 1, 1e6)
    with pytest.raises(measure.MeasurementError):
        measure.peak_frequency(frequency, frequency)


def test_worst_ignores_order():
    for values in ([-12.0, -8.5, -10.0], [-8.5, -10.0, -12.0], [-10.0, -12.0, -8.5]):
        assert measure.worst(values, "max") == -8.5
        assert measure.worst(values, "min") == -12.0
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0, float("nan")], "max")


def test_tone_gain_known_ratio_and_sign():
    frequency = 2.44e9
    time_axis = np.linspace(0, 40 / frequency, 20001)
    stimulus = 0.0251 * np.sin(2 * math.pi * frequency * time_axis)
    for ratio, expected in ((10, 20.0), (-10, 20.0), (20, 26.0206)):
        gain = measure.tone_gain_db(time_axis, ratio * stimulus + 0.3, stimulus, frequency)
        assert gain == pytest.approx(expected, abs=0.01)


def test_tone_gain_needs_enough_cycles():
    time_axis = np.linspace(0, 5e-9, 1001)
    with pytest.raises(measure.MeasurementError):
        measure.tone_gain_db(time_axis, np.sin(time_axis), np.cos(time_axis), 2.44e9)


def test_mu_of_a_matched_attenuator():
    zero, half = np.array([0j]), np.array([0.5 + 0j])
    assert measure.edwards_sinsky_mu(zero, half, half, zero)[0] == pytest.approx(4.0)
    gain = np.array([3.0 + 0j])
    assert measure.edwards_sinsky_mu(zero, gain, gain, zero)[0] < 1


@pytest.mark.parametrize("name", ["garbled.txt", "not_numbers.txt"])
def test_garbled_output_fails(name):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(CASES / name, ["v(outp)"], min_rows=2)


def test_truncated_and_missing_output_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text(" frequency v(outp)\n 2.4e9 1.0 0.0\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(short, ["v(outp)"], min_rows=2)
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt", ["v(outp)"])
    with pytest.raises(measure.MeasurementError):
        measure.read_table(CASES / "garbled.txt", ["v(missing)"])


def test_port_admittance_of_a_known_two_port():
    # a 100 ohm series resistor with 50 ohm from port 2 to ground, at two frequencies
    expected = np.array([[1 / 100, -1 / 100], [-1 / 100, 1 / 100 + 1 / 50]])
    drives = np.array([[1.0, 0.3], [-0.2, 1.0]])
    voltages = np.repeat(drives[:, :, None], 2, axis=2)
    currents = np.einsum("ij,ejf->eif", expected, voltages)
    admittance = measure.port_admittance(voltages, currents)
    assert admittance.shape == (2, 2, 2)
    assert np.allclose(admittance[0], expected)
    assert np.allclose(admittance[1], expected)
    # swapped ports give the transposed network, not the same one
    swapped = measure.port_admittance(voltages[:, ::-1, :], currents[:, ::-1, :])
    assert np.allclose(swapped[0], expected[::-1, ::-1])


def test_port_admittance_needs_independent_excitations():
    voltages = np.ones((2, 2, 3))
    with pytest.raises(measure.MeasurementError):
        measure.port_admittance(voltages, voltages)
    with pytest.raises(measure.MeasurementError):
        measure.port_admittance(np.ones((2, 3, 3)), np.ones((2, 3, 3)))


def test_repeated_times_keep_the_last_row():
    print("checking that a repeated time keeps the row written last")
    time_axis, values = measure.unique_times([0.0, 1.0, 1.0, 1.0, 2.0], [5.0, 6.0, 7.0, 8.0, 9.0])
    assert list(time_axis) == [0.0, 1.0, 2.0]
    assert list(values) == [5.0, 8.0, 9.0]


def test_tone_with_repeated_times_has_its_amplitude():
    print("reading a 0.1 V tone whose time repeats at twelve places, over 10 to 65 rows each (tests/cases/make_tone_cases.py)")
    table = measure.read_table(CASES / "tone_repeated_times.txt", ["v(outp)", "v(inp)"], min_rows=100)
    time_axis = measure.column(table, "time")
    assert len(time_axis) - len(np.unique(time_axis)) == 438
    output = measure.tone_component(time_axis, measure.column(table, "v(outp)"), 2.44e9, 20)
    # Keeping the first row of each time reads 0.7% low, and interpolating across them 0.5% low
    assert abs(output) == pytest.approx(0.1, rel=3e-3)
    assert np.angle(output) == pytest.approx(0.3 - math.pi / 2, abs=0.01)
    gain = measure.tone_gain_db(time_axis, measure.column(table, "v(outp)"), measure.column(table, "v(inp)"), 2.44e9)
    assert gain == pytest.approx(20.0, abs=0.02)


def test_time_running_backwards_fails():
    print("checking that a time axis that steps back once is refused")
    table = measure.read_table(CASES / "tone_time_backwards.txt", ["v(outp)"], min_rows=100)
    with pytest.raises(measure.MeasurementError, match="backwards"):
        measure.tone_component(measure.column(table, "time"), measure.column(table, "v(outp)"), 2.44e9, 20)
    with pytest.raises(measure.MeasurementError, match="backwards"):
        measure.unique_times([0.0, 2.0, 1.0, 3.0], [0.0, 0.0, 0.0, 0.0])


def test_too_short_time_axis_fails():
    print("checking that a time axis of one repeated point or too few cycles is refused")
    with pytest.raises(measure.MeasurementError, match="distinct"):
        measure.tone_component([1e-9, 1e-9, 1e-9], [0.1, 0.2, 0.3], 2.44e9, 1)
    time_axis = np.linspace(0, 5 / 2.44e9, 200)
    with pytest.raises(measure.MeasurementError, match="shorter"):
        measure.tone_component(time_axis, np.sin(2 * math.pi * 2.44e9 * time_axis), 2.44e9, 20)
    with pytest.raises(measure.MeasurementError):
        measure.unique_times([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(measure.MeasurementError):
        measure.unique_times([0.0, float("nan"), 2.0])
