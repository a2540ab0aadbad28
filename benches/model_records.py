"""Model records"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import figures, fit  # noqa: E402
from model.amplifier import gain_db, noise_figure_db, noise_terms  # noqa: E402
from model.calibration import detector_levels, gain_peak, gains_at_tone, search  # noqa: E402
from model.linearity import iip3_dbm  # noqa: E402
from model.tank import CODES  # noqa: E402
from navrell import measure  # noqa: E402
from navrell.bench import BenchError, environment, progress, report  # noqa: E402

DRAWS = 1000
SEED = 2440
LIMIT_MHZ = 120

# The comparator_offset row's limit stands for the offset, which holds for the whole search.
OFFSET_SIGMA_MV = 0.7

# Each code's level gets its own error from pedestal, kickback, droop and clock-5 settling,
# whose plan budget of 0.8 mV in total is taken here as three sigma.
LEVEL_SIGMA_MV = 0.8 / 3

# band points, named as the band-edge figures of the transistor benches
BAND_POINTS = {"2400": 2.400e9, "2420": 2.420e9, "2440": 2.440e9, "2460": 2.460e9, "2480": 2.4835e9}


def mismatch(fitted, draws=DRAWS, seed=SEED):
    """Peak error of the calibrated code over draws of the comparator offset and the levels."""
    network, tank = fitted.network, fitted.tank
    errors = np.array([abs(gain_peak(network, tank, code) - tank.f_cal) / 1e6 for code in range(CODES)])
    levels = detector_levels(gains_at_tone(network, tank), fitted.slope_mv_db)
    generator = np.random.default_rng(seed)
    offsets = generator.normal(0, OFFSET_SIGMA_MV, draws)
    residuals = generator.normal(0, LEVEL_SIGMA_MV, (draws, CODES))
    codes = np.array([search(levels + residual, fitted.e0_mv + offset) for offset, residual in zip(offsets, residuals)])
    alone = np.array([search(levels, fitted.e0_mv + offset) for offset in offsets])
    return codes, errors[codes], errors[alone]


def main():
    folder, header, netlist = environment()
    fitted = fit.fit(folder, header, netlist)
    nominal = figures.receive(fitted)
    code = nominal["code"]

    # draw the mismatch
    progress(f"{DRAWS} draws, offset sigma {OFFSET_SIGMA_MV} mV, level sigma {LEVEL_SIGMA_MV:.3f} mV, seed {SEED}")
    codes, errors, offset_errors = mismatch(fitted)
    report("code", code)
    report("peak_error_mhz", nominal["peak_error_mhz"])
    report("mismatch_peak_error_worst_mhz", errors.max())
    report("mismatch_peak_error_mean_mhz", errors.mean())
    report("mismatch_share_over_limit", np.mean(errors > LIMIT_MHZ))
    report("mismatch_offset_only_worst_mhz", offset_errors.max())
    report("mismatch_code_least", codes.min())
    report("mismatch_code_greatest", codes.max())
    for value in np.unique(codes):
        progress(f"code {value}: {np.sum(codes == value)} draws, peak error {errors[codes == value][0]:.0f} MHz")

    # sweep the band at the nominal code
    network, tank = fitted.network, fitted.tank
    band = np.array(list(BAND_POINTS.values()))
    gains = gain_db(network, tank, band, code)
    noise = noise_figure_db(noise_terms(network, tank, fitted.noise, band, code))
    intercepts = np.array([iip3_dbm(network, tank, code, frequency, fitted.a1, fitted.a3) for frequency in band])
    for label, gain, figure, intercept in zip(BAND_POINTS, gains, noise, intercepts):
        report(f"gain_{label}_db", gain)
        report(f"nf_{label}_db", figure)
        report(f"iip3_{label}_dbm", intercept)
    report("gain_min_db", gains.min())
    report("nf_max_db", noise.max())
    report("iip3_min_dbm", intercepts.min())
    report("detector_slope_mv_db", fitted.slope_mv_db)
    report("e0_mv", fitted.e0_mv)
    report("fit_cpu_seconds", fitted.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, ValueError) as error:
        print(f"model_records failed: {error}", file=sys.stderr)
        sys.exit(1)
