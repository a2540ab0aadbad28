"""Tank scan"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from navrell.calibration import excitation, receive_deck  # noqa: E402
from navrell import measure  # noqa: E402
from navrell.bench import BenchError, environment, parameter, progress, report, run_ngspice  # noqa: E402

NAMES = ["v(inp)", "v(inn)", "i(vtp)", "i(vtn)", "v(outp)", "v(outn)"]


def differential(first, second, name):
    return measure.column(first, name) - measure.column(second, name)


def scan_code(folder, header, netlist, code, f_cal):
    deck = folder / f"receive_{code}.sp"
    deck.write_text(receive_deck(header, netlist, code, noise=False))
    run_ngspice(deck, folder / f"receive_{code}.log")
    wide_p, wide_n = (measure.read_table(folder / f"wide_{side}.txt", NAMES, 400) for side in "pn")
    band_p, band_n = (measure.read_table(folder / f"band_{side}.txt", NAMES, 100) for side in "pn")
    zout = measure.read_table(folder / "zout.txt", ["v(outp)", "v(outn)"], 400)

    frequency = np.real(measure.column(wide_p, "frequency"))
    gain = measure.differential_gain_db(*(differential(wide_p, wide_n, name) for name in ["v(outp)", "v(outn)", "v(inp)", "v(inn)"]))
    impedance = np.abs(measure.column(zout, "v(outp)") - measure.column(zout, "v(outn)"))
    s11 = measure.sdd11_db(excitation(band_p), excitation(band_n), z0=parameter("r_source"))
    return {
        "gain_cal_db": float(np.interp(f_cal, frequency, gain)),
        "peak_offset_mhz": (frequency[np.argmax(gain)] - f_cal) / 1e6,
        "zpeak_offset_mhz": (frequency[np.argmax(impedance)] - f_cal) / 1e6,
        "s11_max_db": measure.worst(s11, "max"),
    }


def main():
    folder, header, netlist = environment()
    f_cal = parameter("f_cal")

    # receive mode at every code
    best_code, best_gain = None, -np.inf
    for code in range(16):
        progress(f"receive mode at code {code}")
        figures = scan_code(folder, header, netlist, code, f_cal)
        for name, value in figures.items():
            report(f"code{code}_{name}", value)
        if figures["gain_cal_db"] > best_gain:
            best_code, best_gain = code, figures["gain_cal_db"]

    # code of greatest gain at the tone
    report("best_code", best_code)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as error:
        print(f"tank_scan failed: {error}", file=sys.stderr)
        sys.exit(1)
