"""Supply-ramp start-up bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from navrell.calibration import CORE, DRIVERS, LOGIC, chosen_code, link_logic  # noqa: E402
from navrell import measure  # noqa: E402
from navrell.bench import BenchError, environment, includes, parameter, progress, report, run_ngspice  # noqa: E402

RAMP = 1e-6
WAIT = 600e-9
SEARCH = 1.40e-6
BIAS_NODES = ["v(xdut.vbn)", "v(xdut.vg)", "v(xdut.tail)"]


def deck(header, netlist):
    release = RAMP + WAIT
    core = CORE.replace("vsup vdd 0 {vdd}", f"vsup vdd 0 pwl(0 0 {RAMP:g} {{vdd}})")
    core = core.replace("iref vdd iref_pin 100u", f"iref vdd iref_pin pwl(0 0 {RAMP:g} 100u)")
    if core == CORE:
        raise BenchError("the calibrate bench's supply lines have changed")
    return "\n".join([
        "* Supply ramp, then the calibration",
        includes(header, netlist),
        ".option method=trap reltol=1e-3",
        core,
        "vtp ep 0 sin(0 {emf} {f_cal})",
        "vtn en 0 sin(0 {-emf} {f_cal})",
        "vclk clk_a 0 pulse(0 {vdd} 10n 200p 200p {0.5/f_clk-200p} {1/f_clk})",
        f"vrst rst_a 0 pwl(0 0 {release:g} 0 {release + 200e-12:g} {{vdd}})",
        LOGIC,
        DRIVERS,
        ".save " + " ".join(BIAS_NODES + ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(done_a)",
                                          "v(code3)", "v(code2)", "v(code1)", "v(code0)", "i(vsup)"]),
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 16p {release + SEARCH:g} 0 16p",
        "wrdata startup.txt " + " ".join(BIAS_NODES + ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(done_a)",
                                                        "v(code3)", "v(code2)", "v(code1)", "v(code0)", "i(vsup)"]),
        ".endc",
        ".end",
    ])


def tone_average(time_axis, values, frequency, periods=10):
    """Mean over the last whole tone periods at each point, on a uniform grid, so that the
    tone's ripple on the bias nodes does not count as settling."""
    step = 1 / (frequency * 64)
    grid = np.arange(time_axis[0], time_axis[-1], step)
    samples = np.interp(grid, time_axis, values)
    width = 64 * periods
    running = np.convolve(samples, np.ones(width) / width, mode="full")[:len(samples)]
    running[:width] = samples[:width]
    return grid, running


def settle_time(time_axis, values, start, stop, tolerance):
    """Time after start from which values stay within tolerance of their level at stop."""
    window = (time_axis >= start) & (time_axis <= stop)
    final = values[window][-1]
    outside = np.nonzero(window & (np.abs(values - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    return float(time_axis[outside[-1]] - start)


def main():
    folder, header, netlist = environment()
    vdd = parameter("vdd")
    f_cal = parameter("f_cal")

    # ramp and calibration
    link_logic(folder)
    path = folder / "startup.sp"
    path.write_text(deck(header, netlist))
    progress(f"running a {RAMP * 1e9:.0f} ns supply ramp, reset released {WAIT * 1e9:.0f} ns after it")
    run_ngspice(path, folder / "startup.log")
    table = measure.read_table(folder / "startup.txt", BIAS_NODES + ["v(done_a)"], min_rows=1000)

    # drop repeated time points
    names = BIAS_NODES + ["i(vsup)", "v(outp)", "v(outn)", "v(inp)", "v(inn)"]
    time_axis, *columns = measure.unique_times(measure.column(table, "time"),
                                               *(measure.column(table, name) for name in names))
    series = dict(zip(names, columns))

    def column(name):
        return series[name]

    # distance from the levels at the release
    settles = {}
    for name in BIAS_NODES:
        grid, level = tone_average(time_axis, column(name), f_cal)
        settles[name] = settle_time(grid, level, RAMP, RAMP + WAIT, 1e-3)
    grid, supply = tone_average(time_axis, -column("i(vsup)"), f_cal)
    window = (grid >= RAMP + WAIT - 20e-9) & (grid <= RAMP + WAIT)
    settles["i(vsup)"] = settle_time(grid, supply, RAMP, RAMP + WAIT, 0.01 * float(np.mean(supply[window])))
    for name, value in settles.items():
        progress(f"{name} stays near its level at the release from {value * 1e9:.1f} ns after the ramp")

    # search after the release
    code = chosen_code(table, vdd)
    tone_gain = measure.tone_gain_db(time_axis, column("v(outp)") - column("v(outn)"),
                                     column("v(inp)") - column("v(inn)"), f_cal)
    report("bias_settle_ns", max(settles.values()) * 1e9)
    report("supply_settle_ns", settles["i(vsup)"] * 1e9)
    report("wait_ns", WAIT * 1e9)
    report("code", code)
    report("tone_gain_db", tone_gain)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as error:
        print(f"startup failed: {error}", file=sys.stderr)
        sys.exit(1)
