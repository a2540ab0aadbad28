"""Gain and noise of the cascode"""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
KELVIN = 273.15

# nodes of the half circuit
PIN, GATE, SOURCE, OUTPUT = range(4)


@dataclass
class Amplifier:
    """Half circuit of the amplifier, as a differential signal sees it.

    The input pin reaches the gate through Cin and Lg. The input device has Cgs (the
    gate-source MIM included) and transconductance gm, and its source returns to the tail,
    which is AC ground, through Ls and r_source_path (the device's own source resistance and
    routes). The cascode passes cascode_gain of the drain current to the output, a complex
    share whose phase is the delay through both devices. c_feedback is what couples the output
    back to the gate (the cascode's drain to d1 and the input device's Cgd), and r_bias the
    gate feed resistor. Both coils carry the fixed series loss 2 pi f_cal L / coil_q.
    """

    c_in: float
    l_gate: float
    l_source: float
    r_source_path: float
    c_gs: float
    gm: float
    c_feedback: float
    cascode_gain: complex
    r_bias: float
    coil_q: float
    f_cal: float
    r_source: float

    def coil_loss(self, inductance):
        return 2 * math.pi * self.f_cal * inductance / self.coil_q

    def series_impedance(self, frequency):
        """Cin and Lg, between the input pin and the gate."""
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        return 1 / (1j * omega * self.c_in) + self.coil_loss(self.l_gate) + 1j * omega * self.l_gate

    def source_resistance(self):
        return self.coil_loss(self.l_source) + self.r_source_path

    def source_impedance(self, frequency):
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        return self.source_resistance() + 1j * omega * self.l_source


def stamp(matrix, first, second, admittance):
    """Add a two-terminal admittance between two nodes, or to ground when second is None."""
    matrix[..., first, first] += admittance
    if second is not None:
        matrix[..., second, second] += admittance
        matrix[..., first, second] -= admittance
        matrix[..., second, first] -= admittance


def node_matrix(network, frequency, load=None, source=True):
    """Node admittance matrix of the half circuit at each frequency (pin, gate, source, output).

    The input device's drain current gm v_gs enters the source node, and cascode_gain of it
    leaves the output node. The source resistor and the tank's admittance are added when given.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2 * math.pi * frequency
    matrix = np.zeros((len(frequency), 4, 4), dtype=complex)
    stamp(matrix, PIN, GATE, 1 / network.series_impedance(frequency))
    stamp(matrix, GATE, None, 1 / network.r_bias)
    stamp(matrix, GATE, SOURCE, 1j * omega * network.c_gs)
    stamp(matrix, SOURCE, None, 1 / network.source_impedance(frequency))
    stamp(matrix, GATE, OUTPUT, 1j * omega * network.c_feedback)

    # add the drain current
    matrix[:, SOURCE, GATE] -= network.gm
    matrix[:, SOURCE, SOURCE] += network.gm
    matrix[:, OUTPUT, GATE] += network.cascode_gain * network.gm
    matrix[:, OUTPUT, SOURCE] -= network.cascode_gain * network.gm

    if source:
        stamp(matrix, PIN, None, 1 / network.r_source)
    if load is not None:
        stamp(matrix, OUTPUT, None, load)
    return matrix


def node_voltages(matrix, currents):
    """Node voltages for currents injected into the nodes, one vector of four a frequency."""
    currents = np.broadcast_to(np.asarray(currents, dtype=complex), matrix.shape[:2])
    return np.linalg.solve(matrix, currents[..., None])[..., 0]


def source_drive(network, frequency):
    """Norton current of a unit EMF behind r_source, into the input pin."""
    drive = np.zeros((len(np.atleast_1d(frequency)), 4), dtype=complex)
    drive[:, PIN] = 1 / network.r_source
    return drive


def output_admittance(network, frequency):
    """Admittance into the output node with the tank removed and the input on r_source.

    The feedback through c_feedback turns into drain current, so this is not only the
    capacitance itself. The tank measured in the whole circuit includes it.
    """
    matrix = node_matrix(network, frequency)
    rest = [PIN, GATE, SOURCE]
    inner = matrix[:, rest][:, :, rest]
    towards = matrix[:, rest, OUTPUT]
    back = matrix[:, OUTPUT, rest]
    solved = np.linalg.solve(inner, towards[..., None])[..., 0]
    return matrix[:, OUTPUT, OUTPUT] - np.sum(back * solved, axis=-1)


def output_impedance(network, tank, frequency, code):
    """Impedance of one side at the output node, the tank and the amplifier together."""
    return 1 / (tank.admittance(frequency, code) + _shape(output_admittance(network, frequency), frequency))


def loaded_voltages(network, tank, frequency, code):
    """Node voltages for a unit source EMF with the tank of a code on the output."""
    load = tank.admittance(frequency, code) if tank is not None else None
    return node_voltages(node_matrix(network, frequency, load), source_drive(network, frequency))


def voltage_gain(network, tank, frequency, code):
    """Differential output voltage over the differential voltage at the input pins."""
    voltages = loaded_voltages(network, tank, frequency, code)
    return _shape(voltages[:, OUTPUT] / voltages[:, PIN], frequency)


def gain_db(network, tank, frequency, code):
    return 20 * np.log10(np.abs(voltage_gain(network, tank, frequency, code)))


def input_impedance(network, tank, frequency, code):
    """Impedance at the input pin with the tank of a code on the output."""
    voltages = loaded_voltages(network, tank, frequency, code)
    current = (voltages[:, PIN] - voltages[:, GATE]) / network.series_impedance(np.atleast_1d(frequency))
    return _shape(voltages[:, PIN] / current, frequency)


def source_transfer(network, tank, frequency, code):
    """Gate-source voltage over the source's EMF."""
    voltages = loaded_voltages(network, tank, frequency, code)
    return _shape(voltages[:, GATE] - voltages[:, SOURCE], frequency)


def input_share(network, tank, frequency, code):
    """Voltage at the input pin over the source's EMF."""
    return _shape(loaded_voltages(network, tank, frequency, code)[:, PIN], frequency)


def _shape(values, frequency):
    return values[0] if np.ndim(frequency) == 0 else values


@dataclass
class NoiseSources:
    """drain_density is the input device's drain current noise (A^2/Hz, cascode included) with
    its source at AC ground, and temperature the corner's, in degrees C. The source resistors
    stay at T0, as in the noise figure's definition."""

    drain_density: float
    temperature: float


def noise_terms(network, tank, noise, frequency, code):
    """Noise factor less one, as named terms, each the output noise of its source over that of
    r_source at T0.

    Lg's and Ls's losses are noise voltages in series with their coils, Ls's together with the
    source path's resistance. The drain noise leaves the output through the cascode and
    returns through Ls, the gate feed resistor injects a current at the gate, and the tank's
    noise is 4kT times the real part of its admittance at the output node.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    points = len(frequency)
    heat = 4 * BOLTZMANN * (noise.temperature + KELVIN)
    matrix = node_matrix(network, frequency, tank.admittance(frequency, code))

    def output(currents):
        return np.abs(node_voltages(matrix, currents)[:, OUTPUT]) ** 2

    reference = 4 * BOLTZMANN * T0 * network.r_source * output(source_drive(network, frequency))
    series = 1 / network.series_impedance(frequency)
    coil = 1 / network.source_impedance(frequency)
    terms = {}

    # Lg loss
    currents = np.zeros((points, 4), dtype=complex)
    currents[:, PIN], currents[:, GATE] = -series, series
    terms["lg_loss"] = heat * network.coil_loss(network.l_gate) * output(currents) / reference

    # Ls loss and source path
    currents = np.zeros((points, 4), dtype=complex)
    currents[:, SOURCE] = coil
    terms["ls_loss"] = heat * network.source_resistance() * output(currents) / reference

    # input device
    currents = np.zeros((points, 4), dtype=complex)
    currents[:, SOURCE], currents[:, OUTPUT] = 1, -network.cascode_gain
    terms["input_device"] = noise.drain_density * output(currents) / reference

    # load
    currents = np.zeros((points, 4), dtype=complex)
    currents[:, OUTPUT] = 1
    terms["load"] = heat * np.real(tank.admittance(frequency, code)) * output(currents) / reference

    # gate feed
    currents = np.zeros((points, 4), dtype=complex)
    currents[:, GATE] = 1
    terms["bias"] = heat / network.r_bias * output(currents) / reference
    return terms


def noise_factor(terms):
    return 1 + sum(terms.values())


def noise_figure_db(terms):
    return 10 * np.log10(noise_factor(terms))
