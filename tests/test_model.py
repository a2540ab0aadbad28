"""Model known-answer tests"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import amplifier, fit
from model.calibration import calibrate, search
from model.linearity import gate_intercept, iip3_dbm, taylor_coefficients
from model.tank import Tank
from navrell import measure
from navrell.bench import BenchError

CASES = Path(__file__).parent / "cases"
F_CAL = 2.44e9


def network(**changes):
    values = dict(c_in=5.4e-12, l_gate=5.55e-9, l_source=0.8e-9, r_source_path=1.5, c_gs=0.85e-12, gm=20e-3,
                  c_feedback=0.0, cascode_gain=0.8, r_bias=1e15, coil_q=6.0, f_cal=F_CAL, r_source=50.0)
    values.update(changes)
    return amplifier.Amplifier(**values)


def plain_tank(**changes):
    values = dict(inductance=4.5e-9, coil_q=6.0, f_cal=F_CAL, c_fixed=0.75e-12, c_bits=(17e-15, 35e-15, 70e-15, 140e-15),
                  g_fixed=200e-6, g_bits=(50e-6, 70e-6, 100e-6, 90e-6))
    values.update(changes)
    return Tank(**values)


# tank

def test_tank_of_known_l_c_and_r():
    print("tank of 4.5 nH and 0.9 pF, series loss at Q 6, with and without 2 kohm across it")
    inductance, capacitance, q = 4.5e-9, 0.9e-12, 6.0
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    tank = Tank(inductance, q, f0, capacitance, (0, 0, 0, 0))
    resistance = 2 * math.pi * f0 * inductance / q
    assert tank.coil_resistance() == pytest.approx(resistance, rel=1e-12)

    # at the lossless resonance Z = (R + j w L) / (j w R C)
    expected = inductance / (resistance * capacitance) * math.sqrt(1 + 1 / q ** 2)
    assert abs(tank.impedance(f0, 0)) == pytest.approx(expected, rel=1e-9)
    assert abs(tank.differential_impedance(f0, 0)) == pytest.approx(2 * expected, rel=1e-9)

    # parallel loss adds as a conductance
    loaded = Tank(inductance, q, f0, capacitance, (0, 0, 0, 0), g_fixed=1 / 2000)
    assert abs(loaded.impedance(f0, 0)) == pytest.approx(abs(1 / (1 / tank.impedance(f0, 0) + 1 / 2000)), rel=1e-9)


def test_tank_peak_near_lossless_resonance_at_high_q():
    inductance, capacitance = 4.5e-9, 0.9e-12
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    tank = Tank(inductance, 200.0, f0, capacitance, (0, 0, 0, 0))
    assert tank.resonance(0) == pytest.approx(f0, rel=1e-12)
    assert tank.peak(0) == pytest.approx(f0, rel=2e-4)
    assert abs(tank.phase(f0 * 1.1, 0)) > 1.0 and tank.phase(f0 * 1.1, 0) < 0
    assert tank.phase(f0 * 0.9, 0) > 1.0


def test_bank_bits_in_order():
    tank = plain_tank()
    assert tank.capacitance(0) == pytest.approx(0.75e-12)
    assert tank.capacitance(1) == pytest.approx(0.75e-12 + 17e-15)
    assert tank.capacitance(5) == pytest.approx(0.75e-12 + 17e-15 + 70e-15)
    assert tank.capacitance(8) == pytest.approx(0.75e-12 + 140e-15)
    assert tank.conductance(15) == pytest.approx(200e-6 + 310e-6)
    with pytest.raises(ValueError):
        tank.capacitance(16)


# gain and noise

def test_unilateral_gain_matches_the_hand_equation():
    print("node equations against alpha gm Z_L / (j w Cgs Z_in) with no feedback")
    frequency = np.linspace(2.2e9, 2.7e9, 11)
    omega = 2 * math.pi * frequency
    amp, tank = network(), plain_tank()
    z_series = amp.series_impedance(frequency)
    z_source = amp.source_impedance(frequency)
    z_cgs = 1 / (1j * omega * amp.c_gs)
    z_in = z_series + z_cgs + z_source * (1 + amp.gm * z_cgs)
    expected = -amp.cascode_gain * amp.gm * tank.impedance(frequency, 3) / (1j * omega * amp.c_gs * z_in)
    assert np.allclose(amplifier.voltage_gain(amp, tank, frequency, 3), expected, rtol=1e-9)
    assert np.allclose(amplifier.input_impedance(amp, tank, frequency, 3), z_in, rtol=1e-9)
    assert np.allclose(amplifier.input_share(amp, tank, frequency, 3), z_in / (50 + z_in), rtol=1e-9)


def test_feedback_changes_the_gain_and_the_output():
    frequency = np.array([F_CAL])
    plain = amplifier.gain_db(network(), plain_tank(), frequency, 8)
    coupled = amplifier.gain_db(network(c_feedback=5e-15), plain_tank(), frequency, 8)
    assert abs(coupled - plain)[0] > 0.01
    assert np.allclose(amplifier.output_admittance(network(), frequency), 0, atol=1e-15)
    assert abs(amplifier.output_admittance(network(c_feedback=5e-15), frequency)[0]) > 1e-5


def test_noise_terms_of_the_hand_equations():
    print("coil losses as R / r_source, drain noise through the Ls feedback")
    frequency = np.array([2.4e9, F_CAL, 2.48e9])
    omega = 2 * math.pi * frequency
    amp, tank = network(), plain_tank()
    density = 2.2e-22
    noise = amplifier.NoiseSources(density, 16.85)
    terms = amplifier.noise_terms(amp, tank, noise, frequency, 8)
    assert np.allclose(terms["lg_loss"], amp.coil_loss(amp.l_gate) / 50, rtol=1e-9)
    assert np.allclose(terms["ls_loss"], (amp.coil_loss(amp.l_source) + 1.5) / 50, rtol=1e-9)
    around = 50 + amp.series_impedance(frequency) + amp.source_impedance(frequency)
    expected = density * np.abs(1 + 1j * omega * amp.c_gs * around) ** 2 / (4 * amplifier.BOLTZMANN * 290 * 50 * amp.gm ** 2)
    assert np.allclose(terms["input_device"], expected, rtol=1e-9)
    assert np.allclose(terms["bias"], 0, atol=1e-9)

    # a hotter corner raises the thermal terms by its temperature
    hot = amplifier.noise_terms(amp, tank, amplifier.NoiseSources(density, 85.0), frequency, 8)
    assert np.allclose(hot["lg_loss"] / terms["lg_loss"], (85 + 273.15) / 290, rtol=1e-9)


# search

def test_search_peak_at_either_end_and_flat():
    assert search(np.linspace(10, -5, 16), 3.0) == 0
    assert search(2.0 * np.arange(16), 1.0) == 15
    assert search(np.full(16, 4.0), 3.0) == 0
    assert search(np.full(16, 4.0), -0.5) == 15


def profile(first, second):
    levels = np.zeros(16)
    levels[3], levels[4], levels[5] = 4.0, 8.0, first
    levels[6:10] = 6.0
    levels[10] = second
    return levels


def test_search_two_tops_in_both_orders():
    assert search(profile(20.0, 20.0), 3.0) == 5
    assert search(profile(20.0, 18.0), 3.0) == 5
    assert search(profile(18.0, 20.0), 3.0) == 5
    assert search(profile(16.0, 20.0), 3.0) == 10
    assert search(profile(20.0, 16.0), 3.0) == 5


def test_search_threshold_stops_early():
    ramp = np.arange(16, dtype=float)
    assert search(ramp, 3.0) == 12
    assert search(ramp, 20.0) == 0
    exactly = np.zeros(16)
    exactly[1] = 3.0
    assert search(exactly, 3.0) == 0


def test_negative_threshold_runs_past_the_peak():
    levels = np.concatenate([np.arange(6.0) * 2, 10 - 0.5 * np.arange(1, 11)])
    assert search(levels, 1.0) == 5
    assert search(levels, -1.0) == 15


def test_calibration_of_the_model_keeps_a_code_near_the_peak():
    amp, tank = network(c_feedback=4e-15), plain_tank(c_fixed=0.70e-12)
    result = calibrate(amp, tank, 30.0, 3.0)
    assert result.best_code == int(np.argmax(result.gains_db))
    assert result.code <= result.best_code
    assert result.calibration_error_db == pytest.approx(result.gains_db[result.best_code] - result.gains_db[result.code])
    assert abs(result.peak_error_hz) < 120e6
    assert calibrate(amp, tank, 30.0, 3.0, offset_mv=-5.0).code > result.code


# linearity

def test_taylor_coefficients_of_a_known_polynomial():
    print("a1 20 mS, a3 -0.1 A/V^3 with a fifth-order term")
    voltage = np.linspace(-0.3, 0.3, 121)
    current = 3e-3 + 20e-3 * voltage + 5e-3 * voltage ** 2 - 0.1 * voltage ** 3 + 0.2 * voltage ** 5
    a1, a3 = taylor_coefficients(voltage, current, 0.2)
    assert a1 == pytest.approx(20e-3, rel=1e-6)
    assert a3 == pytest.approx(-0.1, rel=1e-6)
    assert gate_intercept(a1, a3) == pytest.approx(math.sqrt(4 * 20e-3 / (3 * 0.1)), rel=1e-6)
    with pytest.raises(ValueError):
        taylor_coefficients(voltage[voltage > 0], current[voltage > 0], 0.2)


def test_iip3_referred_to_the_source():
    print("gate behind r_source and Cgs alone, |v_gs / e| = 1 / sqrt(2)")
    c_gs = 1 / (2 * math.pi * F_CAL * 50)
    amp = network(c_in=1.0, l_gate=1e-18, l_source=1e-18, r_source_path=0.0, c_gs=c_gs, gm=1e-9, coil_q=1e9)
    transfer = abs(complex(amplifier.source_transfer(amp, plain_tank(), F_CAL, 8)))
    assert transfer == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    a1, a3 = 20e-3, -0.1
    emf = gate_intercept(a1, a3) * math.sqrt(2)
    expected = 10 * math.log10(emf ** 2 / (8 * 100) / 1e-3)
    assert iip3_dbm(amp, plain_tank(), 8, F_CAL, a1, a3) == pytest.approx(expected, abs=1e-4)


# fits

def test_tank_fit_recovers_a_known_tank():
    truth = plain_tank(inductance=4.6e-9)
    frequency = np.linspace(2.2e9, 2.7e9, 101)
    admittances = {code: truth.admittance(frequency, code) for code in fit.TANK_CODES}
    tank, fifteen, worst = fit.fit_tank(frequency, admittances, F_CAL, 6.0)
    assert tank.inductance == pytest.approx(4.6e-9, rel=1e-5)
    assert tank.c_fixed == pytest.approx(truth.c_fixed, rel=1e-4)
    assert np.allclose(tank.c_bits, truth.c_bits, rtol=1e-3)
    assert np.allclose(tank.g_bits, truth.g_bits, rtol=1e-3)
    assert abs(fifteen) < 1e-17 and worst < 1e-5


def synthetic_run(amp, frequency, load):
    voltages = amplifier.node_voltages(amplifier.node_matrix(amp, frequency, load), amplifier.source_drive(amp, frequency))
    pin, gate, source, output = (voltages[:, node] for node in range(4))
    current = (pin - gate) / amp.series_impedance(frequency)
    return {"pin": pin, "current": current, "gate": gate, "source": source, "output": output}


def test_input_fit_recovers_a_known_network():
    print("input network with 4 fF of feedback, shorted and loaded by a tank")
    truth = network(c_in=5.2e-12, l_gate=5.6e-9, l_source=0.73e-9, r_source_path=1.4, c_gs=0.84e-12, gm=17e-3,
                    c_feedback=4e-15, cascode_gain=1.01 * np.exp(-0.3j), r_bias=10e3)
    frequency = np.linspace(2.2e9, 2.7e9, 51)
    shorted = synthetic_run(truth, frequency, 1e6)
    opened = synthetic_run(truth, frequency, plain_tank().admittance(frequency, 8))
    found, worst = fit.fit_input(frequency, (shorted, opened), 17e-3, 6.0, F_CAL, 50.0, 10e3)
    assert worst < 1e-6
    for name in ("c_in", "l_gate", "l_source", "r_source_path", "c_gs", "c_feedback"):
        assert getattr(found, name) == pytest.approx(getattr(truth, name), rel=1e-4), name


def test_comparator_threshold_from_strobes():
    vdd, period = 1.2, 100e-9
    time_axis = np.arange(0, 40 * period, 0.1e-9)
    strobe = np.where((time_axis % period) < 20e-9, vdd, 0.0)
    strobe[time_axis < period] = 0.0
    difference = 1e-3 + 0.1e-3 * np.floor(time_axis / period + 0.5)
    for flips, expected in ((False, 2.95e-3), (True, 3.05e-3)):
        beat = np.where(difference > 2.95e-3, vdd, 0.0)
        if flips:
            beat[(difference > 3.05e-3) & (difference < 3.15e-3)] = 0.0
        threshold, band = fit.comparator_threshold(time_axis, difference, beat, strobe, vdd)
        assert threshold == pytest.approx(expected, abs=1e-9)
    with pytest.raises(BenchError):
        fit.comparator_threshold(time_axis, difference, np.zeros_like(time_axis), strobe, vdd)
    with pytest.raises(BenchError):
        fit.comparator_threshold(time_axis, difference, np.full_like(time_axis, vdd), strobe, vdd)


# simulator outputs

def test_missing_simulator_output_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        fit.read_pair(tmp_path)
    with pytest.raises(measure.MeasurementError):
        fit.read_input(tmp_path, 17e-3, F_CAL, 6.0, 50.0, 10e3)
    with pytest.raises(measure.MeasurementError):
        fit.read_tank(tmp_path, network(), F_CAL, 6.0)
    with pytest.raises(measure.MeasurementError):
        fit.read_detector(tmp_path, F_CAL, 50e6)
    with pytest.raises(measure.MeasurementError):
        fit.read_comparator(tmp_path, 1.2)


@pytest.mark.parametrize("case", ["garbled.txt", "not_numbers.txt"])
def test_garbled_simulator_output_fails(tmp_path, case):
    for code in fit.TANK_CODES:
        shutil.copy(CASES / case, tmp_path / f"tank_{code}.txt")
    for name in ("pair.txt", "pair_noise.txt", "input_short.txt", "input_open.txt", "detector.txt", "comparator.txt"):
        shutil.copy(CASES / case, tmp_path / name)
    with pytest.raises(measure.MeasurementError):
        fit.read_tank(tmp_path, network(), F_CAL, 6.0)
    with pytest.raises(measure.MeasurementError):
        fit.read_pair(tmp_path)
    with pytest.raises(measure.MeasurementError):
        fit.read_input(tmp_path, 17e-3, F_CAL, 6.0, 50.0, 10e3)
    with pytest.raises(measure.MeasurementError):
        fit.read_detector(tmp_path, F_CAL, 50e6)
    with pytest.raises(measure.MeasurementError):
        fit.read_comparator(tmp_path, 1.2)


def test_tank_files_on_other_grids_fail(tmp_path):
    truth = plain_tank()
    for index, code in enumerate(fit.TANK_CODES):
        frequency = np.linspace(2.2e9, 2.7e9 + (1e6 if code == 15 else 0), 101)
        impedance = 2 * truth.impedance(frequency, code)
        rows = [f"{f:.12e} {z.real / 2:.12e} {z.imag / 2:.12e} {-z.real / 2:.12e} {-z.imag / 2:.12e}"
                for f, z in zip(frequency, impedance)]
        (tmp_path / f"tank_{code}.txt").write_text(" frequency v(outp) v(outp) v(outn) v(outn)\n" + "\n".join(rows) + "\n")
    with pytest.raises(BenchError):
        fit.read_tank(tmp_path, network(), F_CAL, 6.0)


def write_table(path, scale, columns):
    """An ngspice wrdata file with wr_vecnames and wr_singlescale, complex columns written twice."""
    names, values = [scale[0]], [np.real(scale[1])]
    for name, column in columns.items():
        if np.iscomplexobj(column):
            names += [name, name]
            values += [np.real(column), np.imag(column)]
        else:
            names.append(name)
            values.append(column)
    rows = [" ".join(f"{value:.15e}" for value in row) for row in np.column_stack(values)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_pair_reader_of_known_currents(tmp_path):
    print("drive of +-0.15 V on each gate, 17 mS and -0.13 A/V^3 differential, 10 kohm feeds")
    drive = np.linspace(-0.15, 0.15, 121)
    gate = 2 * drive
    output = 17e-3 * gate - 0.13 * gate ** 3
    write_table(tmp_path / "pair.txt", ("v-sweep", drive),
                {"i(vop)": 1.5e-3 + output / 2, "i(von)": 1.5e-3 - output / 2, "i(vdrive)": -drive / 10e3})
    frequency = np.linspace(2.39e9, 2.49e9, 5)
    write_table(tmp_path / "pair_noise.txt", ("frequency", frequency), {"onoise_spectrum": np.full(5, 2e-11)})
    a1, a3, r_bias, density = fit.read_pair(tmp_path)
    assert a1 == pytest.approx(17e-3, rel=1e-6)
    assert a3 == pytest.approx(-0.13, rel=1e-6)
    assert r_bias == pytest.approx(10e3, rel=1e-6)
    assert density == pytest.approx(2e-22, rel=1e-9)


def test_input_reader_of_a_known_network(tmp_path):
    truth = network(c_in=5.2e-12, l_gate=5.6e-9, l_source=0.73e-9, r_source_path=1.4, c_gs=0.84e-12, gm=17e-3,
                    c_feedback=4e-15, cascode_gain=1.01 * np.exp(-0.3j), r_bias=10e3)
    frequency = np.linspace(2.2e9, 2.7e9, 101)
    for name, load in (("input_short.txt", 1e6), ("input_open.txt", plain_tank().admittance(frequency, 8))):
        run = synthetic_run(truth, frequency, load)
        current = -truth.cascode_gain * truth.gm * (run["gate"] - run["source"])
        current += 1j * 2 * math.pi * frequency * truth.c_feedback * (run["gate"] - run["output"])
        columns = {}
        for node, value in (("v(inp)", run["pin"]), ("i(vtp)", -run["current"]), ("v(xdut.gp)", run["gate"]),
                            ("v(xdut.sp)", run["source"]), ("v(outp)", run["output"]), ("i(vshortp)", current)):
            columns[node] = value
        for node, value in list(columns.items()):
            columns[node.replace("p)", "n)")] = -value
        write_table(tmp_path / name, ("frequency", frequency), columns)
    found, worst = fit.read_input(tmp_path, 17e-3, F_CAL, 6.0, 50.0, 10e3)
    assert worst < 1e-6
    assert found.l_source == pytest.approx(0.73e-9, rel=1e-4)
    assert abs(found.cascode_gain - truth.cascode_gain) < 1e-6


def test_detector_reader_of_a_known_slope(tmp_path):
    print("det rises 30 mV as the tone at the pins rises 1 dB")
    f_clk = 50e6
    time_axis = np.arange(0, 13.2 / f_clk, 4e-12)
    high = time_axis > 9.5 / f_clk
    amplitude = np.where(high, 0.15, 0.15 / 10 ** (1 / 20))
    tone = amplitude * np.sin(2 * math.pi * F_CAL * time_axis)
    det = np.where(high, 0.43, 0.40) + 0.002 * np.sin(4 * math.pi * F_CAL * time_axis)
    write_table(tmp_path / "detector.txt", ("time", time_axis),
                {"v(det)": det, "v(inp)": 1.2 + tone, "v(inn)": 1.2 - tone})
    slope, level = fit.read_detector(tmp_path, F_CAL, f_clk)
    assert slope == pytest.approx(30.0, rel=1e-3)
    assert level == pytest.approx(0.43, abs=1e-4)

    # a falling det must fail
    write_table(tmp_path / "detector.txt", ("time", time_axis),
                {"v(det)": 0.83 - det, "v(inp)": 1.2 + tone, "v(inn)": 1.2 - tone})
    with pytest.raises(BenchError):
        fit.read_detector(tmp_path, F_CAL, f_clk)
