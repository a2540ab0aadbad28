"""Start-up calibration"""

from dataclasses import dataclass

import numpy as np

from model.amplifier import gain_db
from model.tank import CODES


def detector_levels(gains_db, slope_mv_db):
    """Detector level of each code in mV, from its gain at f_cal. Only the differences between
    codes reach the comparator, so the level is taken from 0 dB."""
    return slope_mv_db * np.asarray(gains_db, dtype=float)


def search(levels_mv, threshold_mv):
    """Code kept by cal_search from the detector level of each code.

    Code 0 is always kept and its level held. Each later code whose level beats the held one
    by more than the threshold (e0 and the comparator's offset) is kept and its level held.
    """
    levels = [float(level) for level in levels_mv]
    if len(levels) != CODES or not all(np.isfinite(levels)):
        raise ValueError(f"the search needs {CODES} finite levels, one a code")
    best, held = 0, levels[0]
    for code in range(1, CODES):
        if levels[code] - held > threshold_mv:
            best, held = code, levels[code]
    return best


@dataclass
class Calibration:
    code: int
    best_code: int
    peak_hz: float
    peak_error_hz: float
    calibration_error_db: float
    gains_db: np.ndarray


def gain_peak(network, tank, code, step=1e6):
    """Frequency of the greatest gain of a code, on a grid of whole steps as in the transistor
    benches."""
    f_cal = tank.f_cal
    frequency = np.arange(0.75 * f_cal, 1.25 * f_cal, step)
    curve = gain_db(network, tank, frequency, code)
    index = int(np.argmax(curve))
    if index in (0, len(frequency) - 1):
        raise ValueError(f"the gain of code {code} peaks outside {frequency[0] / 1e9:.2f} to {frequency[-1] / 1e9:.2f} GHz")
    return float(frequency[index])


def gains_at_tone(network, tank):
    return np.array([gain_db(network, tank, tank.f_cal, code) for code in range(CODES)], dtype=float)


def calibrate(network, tank, slope_mv_db, e0_mv, offset_mv=0.0):
    """Run the search on the model's levels, then measure where the chosen code leaves the gain.

    The tank error is the distance of the chosen code's gain peak from f_cal. The calibration
    error is the gain at f_cal that the choice gives away against the code of greatest gain
    there.
    """
    gains = gains_at_tone(network, tank)
    code = search(detector_levels(gains, slope_mv_db), e0_mv + offset_mv)
    best = int(np.argmax(gains))
    peak = gain_peak(network, tank, code)
    return Calibration(code, best, peak, peak - tank.f_cal, float(gains[best] - gains[code]), gains)
