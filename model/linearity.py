"""Third-order intercept"""

import math

import numpy as np

from model.amplifier import source_transfer


def taylor_coefficients(voltage, current, span, degree=7):
    """a1 and a3 of the output current against the input voltage around zero.

    The polynomial is fitted over |voltage| <= span. Terms up to the given degree take up
    the curvature beyond the third order, which would otherwise leak into a3.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(voltage) <= span * (1 + 1e-9)
    if inside.sum() < 2 * degree + 1:
        raise ValueError(f"{inside.sum()} points within {span} V, at least {2 * degree + 1} needed")
    if voltage[inside].min() > -0.9 * span or voltage[inside].max() < 0.9 * span:
        raise ValueError(f"the sweep does not reach {span} V on both sides")
    scale = span
    coefficients = np.polynomial.polynomial.polyfit(voltage[inside] / scale, current[inside], degree)
    return coefficients[1] / scale, coefficients[3] / scale ** 3


def gate_intercept(a1, a3):
    """Amplitude of the input voltage where the extrapolated third-order product equals the
    fundamental, sqrt(4 a1 / (3 a3)) in magnitude."""
    if a1 == 0 or a3 == 0:
        raise ValueError("a1 and a3 must both be non-zero")
    return math.sqrt(4 * abs(a1) / (3 * abs(a3)))


def iip3_dbm(network, tank, code, frequency, a1, a3):
    """IIP3 as the available power of the differential source, 2 x r_source, in dBm.

    a1 and a3 are those of the pair's differential output current against its differential
    gate voltage. The source's differential EMF whose tone puts the intercept amplitude
    between the gates follows from the gate-source transfer of the half circuit, with the
    tank of the code on the output.
    """
    gate = gate_intercept(a1, a3)
    emf = gate / abs(complex(source_transfer(network, tank, frequency, code)))
    power = emf ** 2 / (8 * 2 * network.r_source)
    return 10 * math.log10(power / 1e-3)
