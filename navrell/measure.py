"""LNA figures from simulator output"""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasurementError(ValueError):
    """A simulator output that cannot give the figure asked for."""


def read_table(path, names, min_rows=2):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns {name: array}, with the scale under its own header name. Any short, ragged
    or non-numeric row is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such simulator output")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < min_rows + 1:
        raise MeasurementError(f"{path}: {len(lines) - 1} data rows, at least {min_rows} expected")
    header = lines[0].split()
    missing = [name for name in names if name.lower() not in [word.lower() for word in header]]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:80]}") from None
        rows.append(values)
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasurementError(f"{path}: rows of {sorted(widths)} columns, so the file is cut or garbled")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: the data hold nan or inf")
    width = widths.pop()
    if width != len(header):
        raise MeasurementError(f"{path}: {width} columns for the {len(header)} names {' '.join(header)}")
    table = {header[0].lower(): data[:, 0]}
    index = 1
    while index < width:
        name = header[index].lower()
        # A complex vector has its name twice, over its real and imaginary columns.
        if index + 1 < width and header[index + 1].lower() == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"no vector {name} in the table") from None


def db20(value):
    magnitude = np.abs(value)
    if np.any(magnitude <= 0):
        raise MeasurementError("a zero magnitude has no level in dB")
    return 20 * np.log10(magnitude)


def differential_gain_db(out_p, out_n, in_p, in_n):
    return db20((np.asarray(out_p) - np.asarray(out_n)) / (np.asarray(in_p) - np.asarray(in_n)))


def sdd11_db(first, second, z0=50.0):
    """Sdd11 of an input pair against 2 * z0, from two excitations of its own.

    Each excitation gives (v_p, v_n, i_p, i_n) at every frequency, with currents into
    the pins. The pair's admittance matrix follows from I = Y V over both excitations.
    """
    voltages = np.stack([np.stack(first[:2]), np.stack(second[:2])], axis=1)
    currents = np.stack([np.stack(first[2:]), np.stack(second[2:])], axis=1)
    voltages = np.moveaxis(voltages, -1, 0)
    currents = np.moveaxis(currents, -1, 0)
    if np.any(np.abs(np.linalg.det(voltages)) < 1e-30):
        raise MeasurementError("the two excitations are not independent")
    admittance = currents @ np.linalg.inv(voltages)
    unit = np.eye(2)
    scattering = (unit - z0 * admittance) @ np.linalg.inv(unit + z0 * admittance)
    sdd = (scattering[:, 0, 0] - scattering[:, 0, 1] - scattering[:, 1, 0] + scattering[:, 1, 1]) / 2
    # An exact match reflects nothing, so floor the level at -300 dB.
    return db20(np.maximum(np.abs(sdd), 1e-15))


def noise_figure_db(output_noise, transfer_p, transfer_n, r_source, temperature=T0):
    """Noise figure from the output noise density (V/sqrt(Hz)) and each source's EMF transfer.

    The source resistors must sit at the reference temperature in the noise run, so the
    output noise holds their share exactly once.
    """
    source_share = 4 * BOLTZMANN * temperature * r_source * (np.abs(transfer_p) ** 2 + np.abs(transfer_n) ** 2)
    if np.any(source_share <= 0):
        raise MeasurementError("the source resistors reach no output")
    factor = np.asarray(output_noise) ** 2 / source_share
    if np.any(factor < 1 - 1e-6):
        raise MeasurementError(f"noise factor {factor.min():.4f} below 1, so the source share is not in the output noise")
    return 10 * np.log10(factor)


def peak_frequency(frequency, magnitude):
    """Frequency of the greatest magnitude, which must lie inside the grid."""
    frequency = np.asarray(frequency)
    magnitude = np.abs(np.asarray(magnitude))
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequency grid is too short or not rising")
    index = int(np.argmax(magnitude))
    if index in (0, len(frequency) - 1):
        raise MeasurementError(f"the greatest value lies at the grid's edge, {frequency[index] / 1e9:.4f} GHz, so no peak was found")
    return float(frequency[index])


def unique_times(time, *signals, min_points=2):
    """The rows of a transient with one row for each time point, the last written where a time repeats.

    ngspice takes steps at clock edges shorter than the time resolution that wrdata writes, so
    a time can repeat over tens of rows. A time axis that runs backwards is still an error.
    Returns the time axis followed by each signal.
    """
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal) for signal in signals]
    if time.ndim != 1 or any(signal.shape != time.shape for signal in signals):
        raise MeasurementError("the signals and the time axis differ in length")
    if not np.all(np.isfinite(time)):
        raise MeasurementError("the time axis holds nan or inf")
    steps = np.diff(time)
    if np.any(steps < 0):
        index = int(np.argmax(steps < 0))
        raise MeasurementError(f"the time axis runs backwards after {time[index]:.10e} s")
    keep = np.append(steps > 0, True)
    if keep.sum() < min_points:
        raise MeasurementError(f"the time axis has {keep.sum()} distinct points, at least {min_points} expected")
    return (time[keep], *(signal[keep] for signal in signals))


def tone_component(time, signal, frequency, cycles):
    """Complex amplitude at one frequency over the last whole cycles of a transient."""
    time, signal = unique_times(time, signal)
    end = time[-1]
    start = end - cycles / frequency
    if start < time[0]:
        raise MeasurementError(f"the transient is shorter than {cycles} cycles")
    points = 64 * cycles
    grid = start + (np.arange(points) + 0.5) * (end - start) / points
    samples = np.interp(grid, time, signal)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def tone_gain_db(time, out_diff, in_diff, frequency, cycles=20):
    output = tone_component(time, out_diff, frequency, cycles)
    stimulus = tone_component(time, in_diff, frequency, cycles)
    return float(db20(output / stimulus))


def edwards_sinsky_mu(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def worst(values, direction):
    """The greatest ('max') or least ('min') value, whatever their order."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no finite values to pick the worst from")
    if direction not in ("max", "min"):
        raise MeasurementError(f"worst takes 'max' or 'min', not {direction!r}")
    return max(values) if direction == "max" else min(values)


def port_admittance(voltages, currents):
    """Admittance matrix of an N-port from N excitations.

    voltages and currents have the shape (excitations, ports, frequencies), with currents into
    the ports. Returns (frequencies, ports, ports) with I = Y V at every frequency.
    """
    voltages = np.asarray(voltages, dtype=complex)
    currents = np.asarray(currents, dtype=complex)
    if voltages.shape != currents.shape or voltages.ndim != 3 or voltages.shape[0] != voltages.shape[1]:
        raise MeasurementError(f"port data of shapes {voltages.shape} and {currents.shape} are not N excitations of N ports")
    voltages = np.moveaxis(voltages, -1, 0).transpose(0, 2, 1)
    currents = np.moveaxis(currents, -1, 0).transpose(0, 2, 1)
    if np.any(np.abs(np.linalg.det(voltages)) < 1e-30):
        raise MeasurementError("the excitations are not independent")
    return currents @ np.linalg.inv(voltages)
