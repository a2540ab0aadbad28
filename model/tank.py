"""Load tank"""

import math
from dataclasses import dataclass

import numpy as np

BITS = 4
CODES = 2 ** BITS


def code_bits(code):
    """Bits of a bank code, bit 0 first."""
    if not 0 <= int(code) < CODES or int(code) != code:
        raise ValueError(f"bank code {code} outside 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


@dataclass
class Tank:
    """One side of the load tank, as a differential signal sees it from the output node to AC ground.

    The coil Ld has the fixed series loss 2 pi f_cal Ld / coil_q, as in the lumped coil. The
    capacitance and the parallel conductance are those of code 0 (every bit off) plus the share
    of each bit that is on. Everything else on the node (cascode drain, detector input, c_load,
    trim, wiring) is part of the fixed values.
    """

    inductance: float
    coil_q: float
    f_cal: float
    c_fixed: float
    c_bits: tuple
    g_fixed: float = 0.0
    g_bits: tuple = (0.0, 0.0, 0.0, 0.0)

    def coil_resistance(self):
        return 2 * math.pi * self.f_cal * self.inductance / self.coil_q

    def capacitance(self, code):
        return self.c_fixed + sum(bit * share for bit, share in zip(code_bits(code), self.c_bits))

    def conductance(self, code):
        return self.g_fixed + sum(bit * share for bit, share in zip(code_bits(code), self.g_bits))

    def admittance(self, frequency, code):
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        coil = 1 / (self.coil_resistance() + 1j * omega * self.inductance)
        return coil + self.conductance(code) + 1j * omega * self.capacitance(code)

    def impedance(self, frequency, code):
        """Impedance of one side, so the differential impedance is twice this."""
        return 1 / self.admittance(frequency, code)

    def differential_impedance(self, frequency, code):
        return 2 * self.impedance(frequency, code)

    def phase(self, frequency, code):
        return np.angle(self.impedance(frequency, code))

    def resonance(self, code):
        """Frequency where the lossless L and C of the code resonate."""
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance(code)))

    def peak(self, code, step=1e5):
        """Frequency of the greatest impedance, found on a grid around the resonance."""
        centre = self.resonance(code)
        frequency = np.arange(0.8 * centre, 1.2 * centre, step)
        return float(frequency[np.argmax(np.abs(self.impedance(frequency, code)))])
