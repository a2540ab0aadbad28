"""Model against the transistors"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import figures, fit  # noqa: E402
from navrell import calibration, measure  # noqa: E402
from navrell.bench import BenchError, environment, progress, report  # noqa: E402


def main():
    folder, header, netlist = environment()

    # fit and calibrate the model
    fitted = fit.fit(folder, header, netlist)
    model = figures.receive(fitted)
    progress(f"model keeps code {model['code']} with {model['gain_2440_db']:.3f} dB at f_cal")

    # calibrate the transistors in a folder of their own, so that no file of the fit is reused
    whole = folder / "calibrate"
    whole.mkdir(exist_ok=True)
    transistors = calibration.run(whole, header, netlist, noise=False)

    report("gain_error_db", abs(model["gain_2440_db"] - transistors["gain_2440_db"]))
    report("iip3_dbm", model["iip3_dbm"])
    report("model_gain_2440_db", model["gain_2440_db"])
    report("transistor_gain_2440_db", transistors["gain_2440_db"])
    report("model_code", model["code"])
    report("transistor_code", transistors["code"])
    report("model_peak_error_mhz", model["peak_error_mhz"])
    report("transistor_peak_error_mhz", transistors["peak_error_mhz"])
    report("transistor_cpu_seconds", transistors["cpu_seconds"])
    report("fit_cpu_seconds", fitted.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
