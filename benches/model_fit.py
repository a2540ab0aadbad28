"""Model fit bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import figures, fit  # noqa: E402
from navrell import measure  # noqa: E402
from navrell.bench import BenchError, environment, report  # noqa: E402

ORDER = ["code", "peak_error_mhz", "gain_2400_db", "gain_2480_db", "gain_2440_db", "nf_max_db", "best_code",
         "peak_offset_mhz", "calibration_error_db", "zpeak_error_mhz", "iip3_dbm", "nf_term_lg_loss", "nf_term_ls_loss",
         "nf_term_input_device", "nf_term_load", "nf_term_bias"]


def main():
    folder, header, netlist = environment()
    fitted = fit.fit(folder, header, netlist)
    values = figures.receive(fitted)
    for name in ORDER:
        report(name, values[name])
    for name, value in figures.parameters(fitted).items():
        report(name, value)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, ValueError) as error:
        print(f"model_fit failed: {error}", file=sys.stderr)
        sys.exit(1)
