"""Hand equations against the tutorial's worked example"""

import math

import pytest

from design import lna_design as design

# MOS Differential LNA Design Tutorial, section 4: its inputs and results as printed.
# The section's arithmetic uses Ls = 0.5 nH, delta = gamma = 2 for p, and 5e10 rad/s as omega_T in the Fopt line.
OMEGA0 = 1.665e10
LS = 0.5e-9


def test_cutoff_frequency():
    assert design.cutoff_frequency(50, LS) == pytest.approx(1e11, rel=1e-6)


def test_optimal_q():
    p = design.noise_parameter(2, 0.9, 2)
    assert p == pytest.approx(0.162, abs=5e-4)
    assert design.optimal_q(p) == pytest.approx(2.67, abs=0.01)


def test_gate_inductance_and_capacitance():
    lg = design.gate_inductance(2.67, 50, OMEGA0, LS)
    assert lg == pytest.approx(7.52e-9, abs=0.02e-9)
    assert design.gate_capacitance(OMEGA0, lg, LS) == pytest.approx(0.45e-12, abs=0.005e-12)


def test_width_and_transconductance():
    assert design.gate_width(0.45, 3.419e-3, 0.6) == pytest.approx(330, abs=2)
    assert design.transconductance(1e11, 0.45e-12) == pytest.approx(0.045, abs=1e-4)


def test_minimum_noise_figure():
    factor = design.minimum_noise_factor(2, 0.9, OMEGA0, 5e10, 0.162, 0.4)
    assert factor == pytest.approx(2.12, abs=0.01)
    assert 10 * math.log10(factor) == pytest.approx(3.26, abs=0.02)


def test_load_inductance():
    assert design.load_inductance(2.5e9, 0.4e-12) == pytest.approx(10.1e-9, abs=0.1e-9)


def test_mim_side_inverts_capacitance():
    for capacitance in (0.1e-12, 0.4e-12, 1.0e-12):
        assert design.mim_capacitance(design.mim_side(capacitance)) == pytest.approx(capacitance, rel=1e-9)
