"""Figures of the fitted model"""

import cmath
import math

import numpy as np

from model.amplifier import gain_db, noise_figure_db, noise_terms, output_impedance
from model.calibration import calibrate
from model.linearity import iip3_dbm
from navrell.calibration import BAND

BAND_POINTS = 168


def impedance_peak(network, tank, code, step=1e6):
    """Frequency of the greatest output impedance of a code, on a grid of whole steps."""
    frequency = np.arange(0.75 * tank.f_cal, 1.25 * tank.f_cal, step)
    return float(frequency[np.argmax(np.abs(output_impedance(network, tank, frequency, code)))])


def receive(fit, offset_mv=0.0):
    """Calibrate the model, then give the receive-mode figures at the code it keeps."""
    tank, network = fit.tank, fit.network
    f_cal = tank.f_cal
    result = calibrate(network, tank, fit.slope_mv_db, fit.e0_mv, offset_mv)
    code = result.code
    band = np.linspace(BAND[0], BAND[1], BAND_POINTS)
    terms = noise_terms(network, tank, fit.noise, f_cal, code)
    figures = {
        "code": code,
        "best_code": result.best_code,
        "peak_error_mhz": abs(result.peak_error_hz) / 1e6,
        "peak_offset_mhz": result.peak_error_hz / 1e6,
        "calibration_error_db": result.calibration_error_db,
        "gain_2400_db": float(gain_db(network, tank, BAND[0], code)),
        "gain_2480_db": float(gain_db(network, tank, BAND[1], code)),
        "gain_2440_db": float(gain_db(network, tank, f_cal, code)),
        "nf_max_db": float(np.max(noise_figure_db(noise_terms(network, tank, fit.noise, band, code)))),
        "zpeak_error_mhz": abs(impedance_peak(network, tank, code) - f_cal) / 1e6,
        "iip3_dbm": iip3_dbm(network, tank, code, f_cal, fit.a1, fit.a3),
    }
    for name, value in terms.items():
        figures[f"nf_term_{name}"] = float(value[0])
    return figures


def parameters(fit):
    """Fitted values in the units that the benches print."""
    tank, network = fit.tank, fit.network
    values = {
        "ld_nh": tank.inductance * 1e9,
        "c_code0_ff": tank.c_fixed * 1e15,
        "g_code0_us": tank.g_fixed * 1e6,
    }
    for bit in range(4):
        values[f"c_bit{bit}_ff"] = tank.c_bits[bit] * 1e15
        values[f"g_bit{bit}_us"] = tank.g_bits[bit] * 1e6
    values.update({
        "cin_pf": network.c_in * 1e12,
        "lg_nh": network.l_gate * 1e9,
        "ls_nh": network.l_source * 1e9,
        "cgs_pf": network.c_gs * 1e12,
        "gm_ms": network.gm * 1e3,
        "c_feedback_ff": network.c_feedback * 1e15,
        "r_source_path_ohm": network.r_source_path,
        "cascode_gain": abs(network.cascode_gain),
        "cascode_phase_deg": math.degrees(cmath.phase(network.cascode_gain)),
        "r_bias_kohm": network.r_bias / 1e3,
        "drain_noise_pa_rthz": math.sqrt(fit.noise.drain_density) * 1e12,
        "a1_ms": fit.a1 * 1e3,
        "a3_ma_v3": fit.a3 * 1e3,
        "detector_slope_mv_db": fit.slope_mv_db,
        "det_level_v": fit.det_level_v,
        "e0_mv": fit.e0_mv,
        "e0_band_mv": fit.e0_band_mv,
        "tank_fit_error_pct": fit.tank_error_pct,
        "input_fit_error_pct": fit.input_error_pct,
        "superposition_error_ff": fit.fifteen_error_ff,
        "fit_cpu_seconds": fit.cpu_seconds,
    })
    return values
