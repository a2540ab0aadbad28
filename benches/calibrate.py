"""Calibration bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from navrell import calibration, measure  # noqa: E402
from navrell.bench import BenchError, environment, report  # noqa: E402

ORDER = ["code", "gain_2400_db", "gain_2480_db", "gain_2440_db", "nf_max_db", "s11_max_db", "peak_error_mhz",
         "peak_offset_mhz", "zpeak_error_mhz", "tone_gain_db", "transient_cpu_seconds", "cpu_seconds"]


def main():
    folder, header, netlist = environment()
    figures = calibration.run(folder, header, netlist)
    for name in ORDER:
        report(name, figures[name])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as error:
        print(f"calibrate failed: {error}", file=sys.stderr)
        sys.exit(1)
