"""Datasheet curves"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from navrell import measure  # noqa: E402
from navrell.calibration import BAND  # noqa: E402

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
NAMES = ["v(inp)", "v(inn)", "i(vtp)", "i(vtn)", "v(outp)", "v(outn)"]
CLOCK = 20e-9
CODE_CLOCKS = 4


def receive_curves(folder, r_source=50.0):
    """Gain and Sdd11 over the wide grid, and the noise figure over the band, at the calibrated code."""
    wide_p, wide_n = (measure.read_table(folder / f"wide_{side}.txt", NAMES, 400) for side in "pn")
    band_p, band_n = (measure.read_table(folder / f"band_{side}.txt", NAMES, 100) for side in "pn")
    noise = measure.read_table(folder / "noise.txt", ["onoise_spectrum"], 100)

    def pins(table):
        return (measure.column(table, "v(inp)"), measure.column(table, "v(inn)"),
                -measure.column(table, "i(vtp)"), -measure.column(table, "i(vtn)"))

    def difference(name):
        return measure.column(wide_p, name) - measure.column(wide_n, name)

    frequency = np.real(measure.column(wide_p, "frequency"))
    gain = measure.differential_gain_db(difference("v(outp)"), difference("v(outn)"),
                                        difference("v(inp)"), difference("v(inn)"))
    s11 = measure.sdd11_db(pins(wide_p), pins(wide_n), z0=r_source)
    transfer_p = measure.column(band_p, "v(outp)") - measure.column(band_p, "v(outn)")
    transfer_n = measure.column(band_n, "v(outp)") - measure.column(band_n, "v(outn)")
    nf = measure.noise_figure_db(np.abs(measure.column(noise, "onoise_spectrum")), transfer_p, transfer_n, r_source)
    return frequency, gain, s11, np.real(measure.column(band_p, "frequency")), nf


def search_levels(folder, vdd=1.2, f_cal=2.44e9):
    """det at the strobe (end of clock 3) and held at the end of clock 4, for every code of the search."""
    names = ["v(xdut.det)", "v(xdut.held)", "v(done_a)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
    table = measure.read_table(folder / "transient.txt", names, 1000)
    time_axis, *columns = measure.unique_times(measure.column(table, "time"), *(measure.column(table, name) for name in names))
    series = dict(zip(names, columns))
    code = sum((series[f"v(code{bit})"] > vdd / 2).astype(int) << bit for bit in range(4))
    done = series["v(done_a)"] > vdd / 2
    if not done.any():
        raise measure.MeasurementError(f"{folder}: the search never raised done")
    searching = time_axis < time_axis[np.argmax(done)]

    # find each code's clocks from the code lines
    # Code 0 is also the reset value, so its clocks are the four before code 1.
    starts = {}
    for value in range(1, 16):
        inside = np.nonzero(searching & (code == value))[0]
        if len(inside) == 0:
            raise measure.MeasurementError(f"{folder}: code {value} never reached the bank")
        starts[value] = time_axis[inside[0]]
    starts[0] = starts[1] - CODE_CLOCKS * CLOCK
    levels = []
    for value in range(16):
        start = starts[value]
        window = 2 / f_cal
        det_at = start + (CODE_CLOCKS - 1) * CLOCK
        held_at = start + CODE_CLOCKS * CLOCK
        grid = np.linspace(det_at - window, det_at, 64)
        det = float(np.mean(np.interp(grid, time_axis, series["v(xdut.det)"])))
        held = float(np.interp(held_at - 0.5e-9, time_axis, series["v(xdut.held)"]))
        levels.append((value, det, held))
    return levels


def read_values(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise measure.MeasurementError(f"{path}: no figures")
    return rows


def figure_by_corner(rows, name):
    values = {row["where"]: float(row["value"]) for row in rows if row["row"] == name}
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise measure.MeasurementError(f"no {name} at {', '.join(missing)}")
    return [values[corner] for corner in CORNERS]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="spec folder of a signoff run of signoff/navrell.toml")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--label", required=True, help="the run, named in every picture")
    arguments = parser.parse_args()
    calibrate = arguments.run / "calibrate"
    note = f"{arguments.label}, extracted core"

    # gain and input match
    print("plotting gain and Sdd11", flush=True)
    curves = {corner: receive_curves(calibrate / corner) for corner in CORNERS}
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner, (frequency, gain, s11, _, _) in curves.items():
        top.plot(frequency / 1e9, gain, label=corner)
        bottom.plot(frequency / 1e9, s11, label=corner)
    for axis in (top, bottom):
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        axis.grid(True, linewidth=0.3)
    top.axhline(15, color="k", linewidth=0.8, linestyle="--")
    bottom.axhline(-8, color="k", linewidth=0.8, linestyle="--")
    top.set_ylabel("differential gain (dB)")
    bottom.set_ylabel("Sdd11 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=8)
    top.set_title(f"After calibration ({note})", fontsize=9)
    fig.tight_layout()
    fig.savefig(arguments.out / "gain_s11.png", dpi=90)

    # noise figure
    print("plotting the noise figure", flush=True)
    fig, axis = plt.subplots(figsize=(6, 3.2))
    for corner, (_, _, _, band, nf) in curves.items():
        axis.plot(band / 1e9, nf, label=corner)
    axis.axhline(5.0, color="k", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Noise figure from .noise ({note})", fontsize=9)
    fig.tight_layout()
    fig.savefig(arguments.out / "noise.png", dpi=90)

    # detector levels during the search
    print("plotting the detector levels", flush=True)
    fig, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        levels = search_levels(calibrate / corner)
        codes = [value for value, _, _ in levels]
        axis.plot(codes, [det for _, det, _ in levels], marker="o", markersize=3, label=f"det, {corner}")
        axis.step(codes, [held for _, _, held in levels], where="post", linewidth=0.8, color=axis.lines[-1].get_color(),
                  linestyle=":")
    axis.set_xlabel("code")
    axis.set_ylabel("level (V)")
    axis.set_xticks(range(16))
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"det at the strobe and held after clock 4 (dotted), {note}", fontsize=9)
    fig.tight_layout()
    fig.savefig(arguments.out / "detector.png", dpi=90)

    # code and peak error against corner
    print("plotting code and peak error", flush=True)
    rows = read_values(arguments.run / "values.csv")
    codes = figure_by_corner(rows, "calibrated_code")
    errors = figure_by_corner(rows, "peak_error")
    samples = [float(row["value"]) for row in rows if row["row"] == "peak_error_mismatch"]
    fig, (left, right) = plt.subplots(1, 2, figsize=(6, 2.8))
    left.bar(CORNERS, codes, color="0.5")
    left.set_ylim(0, 15)
    left.set_ylabel("calibrated code")
    right.bar(CORNERS, errors, color="0.5")
    if samples:
        right.plot([0] * len(samples), samples, "k.", markersize=4, label=f"{len(samples)} mismatch samples")
        right.legend(fontsize=7)
    right.axhline(120, color="k", linewidth=0.8, linestyle="--")
    right.set_ylabel("peak error (MHz)")
    for axis in (left, right):
        axis.tick_params(axis="x", labelsize=7)
    fig.suptitle(note, fontsize=9)
    fig.tight_layout()
    fig.savefig(arguments.out / "corners.png", dpi=90)
    print(f"wrote four pictures to {arguments.out}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        print(f"curves failed: {error}", file=sys.stderr)
        sys.exit(1)
