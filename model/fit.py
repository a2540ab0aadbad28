"""Model fit from block simulations"""

import cmath
import math
import os
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from model.amplifier import (GATE, OUTPUT, PIN, SOURCE, Amplifier, NoiseSources, gain_db, input_share, node_matrix,
                             output_admittance)
from model.linearity import taylor_coefficients
from model.tank import CODES, Tank, code_bits
from navrell import measure
from navrell.bench import BenchError, includes, parameter, progress, run_ngspice
from navrell.calibration import CORE, DRIVERS, window_mean

TANK_CODES = (0, 1, 2, 4, 8, 15)
INPUT_CODE = 8
WIDE = (2.2e9, 2.7e9)
WIDE_POINTS = 101

# pair sweep, differential gate voltage
PAIR_SWEEP = 0.6
PAIR_STEP = 0.005
PAIR_SPAN = 0.2

# comparator sweep of det minus held
COMPARATOR_SWEEP_MV = (1.0, 5.0)
COMPARATOR_STEP_MV = 0.1

# worst relative error that a fit may leave
FIT_LIMIT = 0.1

# stand-in tank of the detector slope bench
R_TANK = 300.0
C_TANK = 0.4e-12
C_PIN = 13e-15


@dataclass
class Fit:
    tank: Tank
    network: Amplifier
    noise: NoiseSources
    a1: float
    a3: float
    slope_mv_db: float
    e0_mv: float
    e0_band_mv: float
    det_level_v: float
    fifteen_error_ff: float
    tank_error_pct: float
    input_error_pct: float
    cpu_seconds: float


def receive_mode(code, vdd):
    """Code pins and the idle calibration pins of receive mode, through the kit buffers."""
    levels = [f"vc{bit} c{bit}_a 0 {value * vdd:g}" for bit, value in zip((3, 2, 1, 0), reversed(code_bits(code)))]
    return "\n".join(levels + ["vse sense_a 0 0", "vdr rst_det_a 0 0", "vho hold_a 0 0", "vst strobe_a 0 0",
                               DRIVERS, "rbeat beat_d 0 1meg"])


def set_code(code, vdd):
    return [f"alter vc{bit} dc = {value * vdd:g}" for bit, value in zip((3, 2, 1, 0), reversed(code_bits(code)))]


def differential(table, name_p, name_n):
    return measure.column(table, name_p) - measure.column(table, name_n)


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    progress(f"running {path.name}")
    return run_ngspice(path, folder / f"{name}.log")


def frequency_axis(table, reference=None, name="table"):
    grid = np.real(measure.column(table, "frequency"))
    if reference is not None and (len(grid) != len(reference) or not np.allclose(grid, reference)):
        raise BenchError(f"{name} has another frequency grid")
    return grid


# pair transfer and drain noise

def pair_deck(header, netlist, vdd, f_cal):
    return "\n".join([
        "* Pair transfer and drain noise at the bias point",
        includes(header, netlist),
        f"vsup vdd 0 {vdd:g}",
        "iref vdd iref_pin 100u",
        "xtail iref_pin tail vg vbn vdd 0 tail_mirror",
        "xpair gp gn tail tail drainp drainn vg vdd 0 lna_pair",
        "* The gates swing in antiphase about vg, so the feed resistors draw no net current from vg.",
        "vdrive gp vg dc 0 ac 1",
        "edrive gn vg gp vg -1",
        "vop vdd drainp 0",
        "von vdd drainn 0",
        "* Noiseless transresistances give the drain currents as voltages for .noise.",
        "hp currentp 0 vop 1",
        "hn currentn 0 von 1",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"dc vdrive {-PAIR_SWEEP / 4:g} {PAIR_SWEEP / 4:g} {PAIR_STEP / 2:g}",
        "wrdata pair.txt i(vop) i(von) i(vdrive)",
        f"noise v(currentp,currentn) vdrive lin 5 {0.98 * f_cal:g} {1.02 * f_cal:g}",
        "setplot previous",
        "wrdata pair_noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ])


def read_pair(folder):
    """a1 and a3 of the differential drain current against the differential gate voltage, the
    gate feed resistor, and the drain noise density of one input device."""
    table = measure.read_table(folder / "pair.txt", ["i(vop)", "i(von)", "i(vdrive)"], 100)
    drive = np.real(next(iter(table.values())))
    output = np.real(differential(table, "i(vop)", "i(von)"))
    a1, a3 = taylor_coefficients(2 * drive, output, PAIR_SPAN)
    if a1 <= 0:
        raise BenchError(f"the pair's differential transconductance is {a1:g} S, not positive")

    # read the gate feed resistor from the drive source's current
    feed = np.polynomial.polynomial.polyfit(drive, np.real(measure.column(table, "i(vdrive)")), 1)[1]
    if feed >= 0:
        raise BenchError(f"the drive source's current does not fall with its voltage ({feed:g} S), so no feed resistor is seen")

    noise = measure.read_table(folder / "pair_noise.txt", ["onoise_spectrum"], 4)
    spectrum = np.abs(measure.column(noise, "onoise_spectrum"))
    if np.any(spectrum <= 0):
        raise BenchError("the pair's drain noise is zero")
    # Both input devices add to the differential drain current, so each has half its density.
    return a1, a3, -1 / feed, float(np.mean(spectrum ** 2)) / 2


# input network

INPUT_NODES = ["v(inp)", "v(inn)", "i(vtp)", "i(vtn)", "v(xdut.gp)", "v(xdut.gn)", "v(xdut.sp)", "v(xdut.sn)",
               "v(outp)", "v(outn)", "i(vshortp)", "i(vshortn)"]


def input_deck(header, netlist, vdd):
    nodes = " ".join(INPUT_NODES)
    return "\n".join([
        "* Input network in receive mode, outputs shorted and then open",
        includes(header, netlist),
        CORE,
        "vtp ep 0 dc 0 ac 1",
        "vtn en 0 dc 0 ac 1 180",
        "* The outputs are shorted for AC only, so that the bias stays.",
        "vshortp outp shortp 0",
        "vshortn outn shortn 0",
        "cshortp shortp 0 1",
        "cshortn shortn 0 1",
        receive_mode(INPUT_CODE, vdd),
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"ac lin {WIDE_POINTS} {WIDE[0]:g} {WIDE[1]:g}",
        f"wrdata input_short.txt {nodes}",
        "alter cshortp = 1e-21",
        "alter cshortn = 1e-21",
        f"ac lin {WIDE_POINTS} {WIDE[0]:g} {WIDE[1]:g}",
        f"wrdata input_open.txt {nodes}",
        ".endc",
        ".end",
    ])


def input_model(values, gm, coil_q, f_cal, r_source, r_bias):
    c_in, l_gate, l_source, r_source_path, c_gs, c_feedback = values
    return Amplifier(c_in * 1e-12, l_gate * 1e-9, l_source * 1e-9, r_source_path, c_gs * 1e-12, gm, c_feedback * 1e-15, 1.0,
                     r_bias, coil_q, f_cal, r_source)


def inner_voltages(network, frequency, pin, output):
    """Gate and source voltages of the model for given pin and output voltages."""
    matrix = node_matrix(network, frequency, source=False)
    inner = [GATE, SOURCE]
    known = np.stack([pin, output], axis=-1)
    drive = -np.einsum("fij,fj->fi", matrix[:, inner][:, :, [PIN, OUTPUT]], known)
    solved = np.linalg.solve(matrix[:, inner][:, :, inner], drive[..., None])[..., 0]
    return solved[:, 0], solved[:, 1]


def fit_input(frequency, runs, gm, coil_q, f_cal, r_source, r_bias):
    """Cin, Lg, Ls, the source path's resistance, Cgs and the feedback capacitance from runs
    with the output shorted and open.

    gm is the pair's own, from its transfer sweep. Each run gives the half circuit's pin
    voltage and current, gate and source voltages and output voltage. The model takes the pin
    and output voltages as they were simulated and predicts the pin current and the gate and
    source voltages, with relative residuals so that every curve weighs alike.
    """
    def residuals(values):
        network = input_model(values, gm, coil_q, f_cal, r_source, r_bias)
        parts = []
        for run in runs:
            gate, source = inner_voltages(network, frequency, run["pin"], run["output"])
            current = (run["pin"] - gate) / network.series_impedance(frequency)
            parts += [current / run["current"] - 1, (gate - source) / (run["gate"] - run["source"]) - 1,
                      source / run["source"] - 1]
        joined = np.concatenate(parts)
        return np.concatenate([joined.real, joined.imag])

    start = np.array([10.0, 6.0, 0.8, 1.0, 0.9, 5.0])
    found = optimize.least_squares(residuals, start, bounds=(start / 10, start * 10), x_scale=start, xtol=1e-12,
                                   ftol=1e-12)
    if not found.success:
        raise BenchError(f"the input network fit did not converge: {found.message}")
    worst = float(np.max(np.abs(residuals(found.x))))
    if worst > FIT_LIMIT:
        raise BenchError(f"the input network model misses the measured curves by up to {100 * worst:.1f}%")
    return input_model(found.x, gm, coil_q, f_cal, r_source, r_bias), worst


def input_run(path, frequency=None):
    """Half circuit of the differential drive."""
    table = measure.read_table(path, INPUT_NODES, 100)
    grid = frequency_axis(table, frequency, path.name)
    return grid, {
        "pin": differential(table, "v(inp)", "v(inn)") / 2,
        "current": -differential(table, "i(vtp)", "i(vtn)") / 2,
        "gate": differential(table, "v(xdut.gp)", "v(xdut.gn)") / 2,
        "source": differential(table, "v(xdut.sp)", "v(xdut.sn)") / 2,
        "output": differential(table, "v(outp)", "v(outn)") / 2,
        "shorted": differential(table, "i(vshortp)", "i(vshortn)") / 2,
    }


def cascode_share(network, frequency, shorted):
    """Share of the input device's drain current that leaves the shorted output, averaged
    within 10% of f_cal. The current that c_feedback carries from the gate is taken out first."""
    omega = 2 * math.pi * frequency
    near = np.abs(frequency - network.f_cal) <= 0.1 * network.f_cal
    feedback = 1j * omega * network.c_feedback * shorted["gate"]
    share = (feedback - shorted["shorted"]) / (network.gm * (shorted["gate"] - shorted["source"]))
    return complex(np.mean(share[near]))


def read_input(folder, gm, f_cal, coil_q, r_source, r_bias):
    frequency, shorted = input_run(folder / "input_short.txt")
    _, opened = input_run(folder / "input_open.txt", frequency)
    if np.max(np.abs(shorted["output"] / shorted["pin"])) > 1e-3:
        raise BenchError("the shorted outputs still swing")
    if np.min(np.abs(opened["output"] / opened["pin"])) < 1:
        raise BenchError("the open outputs swing less than the input")
    network, worst = fit_input(frequency, (shorted, opened), gm, coil_q, f_cal, r_source, r_bias)
    network.cascode_gain = cascode_share(network, frequency, shorted)
    return network, worst


# tank

def tank_deck(header, netlist, vdd):
    sweeps = []
    for code in TANK_CODES:
        sweeps += set_code(code, vdd)
        sweeps += [f"ac lin {WIDE_POINTS} {WIDE[0]:g} {WIDE[1]:g}", f"wrdata tank_{code}.txt v(outp) v(outn)"]
    return "\n".join([
        "* Tank impedance in receive mode",
        includes(header, netlist),
        CORE,
        "vtp ep 0 dc 0 ac 0",
        "vtn en 0 dc 0 ac 0",
        "iop 0 outp dc 0 ac 1",
        "ion 0 outn dc 0 ac 1 180",
        receive_mode(0, vdd),
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        *sweeps,
        ".endc",
        ".end",
    ])


def fit_tank(frequency, admittances, f_cal, coil_q):
    """Ld shared by every code, then the capacitance and conductance of each code.

    admittances holds the tank's admittance of one side at each measured code. For a trial
    Ld the rest of each code's admittance, G + j omega C, is linear, so C and G come from a
    weighted least-squares solution. Each point is weighted by the inverse of the measured
    admittance, which makes the error relative in impedance.
    """
    omega = 2 * math.pi * frequency

    def rest(inductance, admittance):
        coil = 1 / (2 * math.pi * f_cal * inductance / coil_q + 1j * omega * inductance)
        remainder = admittance - coil
        weight = 1 / np.abs(admittance) ** 2
        conductance = np.sum(weight * remainder.real) / np.sum(weight)
        capacitance = np.sum(weight * omega * remainder.imag) / np.sum(weight * omega ** 2)
        error = (coil + conductance + 1j * omega * capacitance - admittance) / np.abs(admittance)
        return capacitance, conductance, error

    def cost(inductance_nh):
        return sum(np.sum(np.abs(rest(inductance_nh * 1e-9, admittance)[2]) ** 2) for admittance in admittances.values())

    found = optimize.minimize_scalar(cost, bounds=(1.0, 20.0), method="bounded", options={"xatol": 1e-6})
    if not found.success or not 1.01 < found.x < 19.9:
        raise BenchError(f"the tank fit did not converge inside 1 to 20 nH: {found.message}, {found.x:.3f} nH")
    inductance = found.x * 1e-9
    parts = {code: rest(inductance, admittance) for code, admittance in admittances.items()}
    worst = max(float(np.max(np.abs(error))) for _, _, error in parts.values())
    if worst > FIT_LIMIT:
        raise BenchError(f"the tank model misses the measured impedance by up to {100 * worst:.1f}%")

    c_zero, g_zero, _ = parts[0]
    c_bits = tuple(parts[1 << bit][0] - c_zero for bit in range(4))
    g_bits = tuple(parts[1 << bit][1] - g_zero for bit in range(4))
    tank = Tank(inductance, coil_q, f_cal, c_zero, c_bits, g_zero, g_bits)
    fifteen = parts[15][0] - tank.capacitance(15)
    return tank, fifteen, worst


def read_tank(folder, network, f_cal, coil_q):
    """The tank of each code, less what the amplifier itself puts on the output node."""
    admittances = {}
    frequency = None
    for code in TANK_CODES:
        table = measure.read_table(folder / f"tank_{code}.txt", ["v(outp)", "v(outn)"], 100)
        frequency = frequency_axis(table, frequency, f"tank_{code}.txt")
        admittances[code] = 2 / differential(table, "v(outp)", "v(outn)")
    amplifier = output_admittance(network, frequency)
    return fit_tank(frequency, {code: value - amplifier for code, value in admittances.items()}, f_cal, coil_q)


# detector slope

def detector_deck(header, netlist, vdd, f_cal, f_clk, amplitude_low, amplitude_high):
    """Preset in clock 3, then the lower tone in clocks 4 to 7 and the higher in clocks 8 to 11,
    each with det_rst in the second half of its first clock. The step falls on whole tone
    periods early in clock 8, before its det_rst."""
    clock = 1 / f_clk
    step_time = math.ceil(8.25 * clock * f_cal) / f_cal
    pole = 2 * math.pi * f_cal * R_TANK * (C_TANK + C_PIN)
    scale = math.sqrt(1 + pole ** 2)
    low = amplitude_low * scale
    rise = (amplitude_high - amplitude_low) * scale
    edges = ((3, 0, 1), (4, 1, 0), (4.5, 0, 1), (5, 1, 0), (8.5, 0, 1), (9, 1, 0))
    reset = " ".join(f"{start * clock:g} {before * vdd:g} {start * clock + 200e-12:g} {after * vdd:g}"
                     for start, before, after in edges)
    hold = f"{3 * clock:g} 0 {3 * clock + 200e-12:g} {vdd:g} {4 * clock:g} {vdd:g} {4 * clock + 200e-12:g} 0"
    return "\n".join([
        "* Detector slope at the calibration level",
        includes(header, netlist),
        f"vsup vdd 0 {vdd:g}",
        "iref vdd vbn 100u",
        "XMref vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2",
        "* stand-in tank, as in the detector slope bench",
        f"vtonep0 srcp tonep1 sin(0 {low:g} {f_cal:g} 0 0 0)",
        f"vtonep1 tonep1 tonep2 sin(0 {rise:g} {f_cal:g} {step_time:g} 0 0)",
        f"vdcp tonep2 0 dc {vdd:g}",
        f"rtankp srcp inp {R_TANK:g}",
        f"ctankp inp 0 {C_TANK:g}",
        f"vtonen0 srcn tonen1 sin(0 {-low:g} {f_cal:g} 0 0 0)",
        f"vtonen1 tonen1 tonen2 sin(0 {-rise:g} {f_cal:g} {step_time:g} 0 0)",
        f"vdcn tonen2 0 dc {vdd:g}",
        f"rtankn srcn inn {R_TANK:g}",
        f"ctankn inn 0 {C_TANK:g}",
        "* control pins through kit buffers",
        f"vsense sense_drive 0 {vdd:g}",
        "xbsense sense_en sense_drive vdd 0 sg13g2_buf_1",
        f"vreset reset_drive 0 pwl(0 0 {reset})",
        "xbreset det_rst reset_drive vdd 0 sg13g2_buf_1",
        f"vhold hold_drive 0 pwl(0 0 {hold})",
        "xbhold hold hold_drive vdd 0 sg13g2_buf_1",
        "vstrobe strobe 0 0",
        "xdetector inp inn sense_en det_rst hold det held vbn vdd 0 peak_detector",
        "xcomparator det held strobe sense_en beat vbn vdd 0 strongarm",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 4p {11.2 * clock:g} 0 16p",
        "wrdata detector.txt v(det) v(inp) v(inn)",
        ".endc",
        ".end",
    ])


def read_detector(folder, f_cal, f_clk):
    """det and the tone at the pins at the end of the strobe clock of each level. The slope is
    per dB of the tone as it reached the pins."""
    table = measure.read_table(folder / "detector.txt", ["v(det)", "v(inp)", "v(inn)"], 1000)
    time_axis = measure.column(table, "time")
    pins = differential(table, "v(inp)", "v(inn)") / 2
    clock = 1 / f_clk
    levels, amplitudes = [], []
    for moment in (7 * clock, 11 * clock):
        inside = time_axis <= moment
        if time_axis[-1] < moment or inside.sum() < 100:
            raise BenchError(f"the detector transient ends before {moment * 1e9:.0f} ns")
        levels.append(window_mean(time_axis, measure.column(table, "v(det)"), moment - 2 / f_cal, moment))
        amplitudes.append(abs(measure.tone_component(time_axis[inside], pins[inside], f_cal, 8)))
    step_db = 20 * math.log10(amplitudes[1] / amplitudes[0])
    if not 0.8 < step_db < 1.2:
        raise BenchError(f"the tone stepped by {step_db:.3f} dB at the detector pins, not 1 dB")
    slope = 1000 * (levels[1] - levels[0]) / step_db
    if not slope > 0:
        raise BenchError(f"det fell by {-slope:.3f} mV/dB as the tone rose")
    return slope, levels[1]


# comparator threshold

def comparator_deck(header, netlist, vdd, f_clk, level):
    clock = 1 / f_clk
    period = 4 * clock
    first = 200e-9
    start, stop = (value / 1000 for value in COMPARATOR_SWEEP_MV)
    count = round((COMPARATOR_SWEEP_MV[1] - COMPARATOR_SWEEP_MV[0]) / COMPARATOR_STEP_MV)
    end = first + (count + 0.5) * period
    return "\n".join([
        "* Comparator threshold at the calibration level",
        includes(header, netlist),
        f"vsup vdd 0 {vdd:g}",
        f"vaux vdd_aux 0 {vdd:g}",
        "iref vdd_aux vbn 100u",
        "XMref vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2",
        "* one strobe a code, as in the search",
        f"vstrobe strobe_src 0 pulse(0 {vdd:g} {first:g} 200p 200p {clock - 200e-12:g} {period:g})",
        f"venable enable_src 0 pwl(0 0 50n 0 50.2n {vdd:g})",
        "xbstrobe strobe strobe_src vdd_aux 0 sg13g2_buf_1",
        "xbenable sense_en enable_src vdd_aux 0 sg13g2_buf_1",
        "* det minus held ramps through the threshold, a new value at every strobe",
        f"vlevel level 0 {level:g}",
        f"vdiff diff 0 pwl(0 {start:g} {first - period / 2:g} {start:g} {first - period / 2 + count * period:g} {stop:g})",
        "bdet det_src 0 v = v(level) + v(diff)/2",
        "bheld held_src 0 v = v(level) - v(diff)/2",
        "rdet det_src det 20k",
        "rheld held_src held 20k",
        "XCdet det 0 cap_cmim w=25.77u l=25.77u",
        "XCheld held 0 cap_cmim w=25.77u l=25.77u",
        "xdut det held strobe sense_en beat vbn vdd 0 strongarm",
        "xbbeat beat_out beat vdd_aux 0 sg13g2_buf_1",
        f".ic v(beat)=0 v(xdut.beat_b)={vdd:g}",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 0.1n {end:g} 0 1n",
        "wrdata comparator.txt v(det) v(held) v(beat) v(strobe)",
        ".endc",
        ".end",
    ])


def comparator_threshold(time_axis, difference, beat, strobe, vdd):
    """det minus held where beat turns from low to high, read 15 ns after each strobe's rising edge.

    Near the threshold the decisions can flip back and forth over a step or two, so the
    threshold is the middle of that band, between the strobe before the first high decision
    and the strobe after the last low one. Returns the threshold and the width of the band.
    """
    half = vdd / 2
    time_axis, difference, beat, strobe = measure.unique_times(time_axis, difference, beat, strobe)
    edges = np.nonzero((strobe[:-1] < half) & (strobe[1:] >= half))[0]
    before, decisions = [], []
    for index in edges:
        moment = time_axis[index]
        if moment + 15e-9 > time_axis[-1]:
            break
        before.append(float(np.interp(moment - 0.2e-9, time_axis, difference)))
        decisions.append(bool(np.interp(moment + 15e-9, time_axis, beat) > half))
    if len(decisions) < 3:
        raise BenchError(f"{len(decisions)} whole strobes in the comparator transient")
    if decisions[0]:
        raise BenchError(f"beat was high at the first strobe, {before[0] * 1e3:.2f} mV, so the sweep starts above the threshold")
    if not decisions[-1]:
        raise BenchError(f"beat was low at the last strobe, {before[-1] * 1e3:.2f} mV, so the sweep ends below the threshold")
    first_high = decisions.index(True)
    last_low = len(decisions) - 1 - decisions[::-1].index(False)
    lower, upper = before[first_high - 1], before[last_low + 1]
    return (lower + upper) / 2, upper - lower


def read_comparator(folder, vdd):
    table = measure.read_table(folder / "comparator.txt", ["v(det)", "v(held)", "v(beat)", "v(strobe)"], 1000)
    threshold, band = comparator_threshold(measure.column(table, "time"), differential(table, "v(det)", "v(held)"),
                                           measure.column(table, "v(beat)"), measure.column(table, "v(strobe)"), vdd)
    if band > 1e-3:
        raise BenchError(f"beat settles only over {band * 1e3:.2f} mV of det minus held")
    return 1000 * threshold, 1000 * band


# whole fit

def fit(folder, header, netlist):
    """Fit every part of the model at the corner, and print the parameters to stderr."""
    started = sum(os.times()[:4])
    vdd = parameter("vdd")
    f_cal = parameter("f_cal")
    f_clk = parameter("f_clk")
    coil_q = parameter("coil_q")
    r_source = parameter("r_source")

    # fit the pair, then the input network, then the tank
    simulate(folder, "pair", pair_deck(header, netlist, vdd, f_cal))
    a1, a3, r_bias, drain_density = read_pair(folder)
    simulate(folder, "input", input_deck(header, netlist, vdd))
    network, input_error = read_input(folder, a1, f_cal, coil_q, r_source, r_bias)
    simulate(folder, "tank", tank_deck(header, netlist, vdd))
    tank, fifteen, tank_error = read_tank(folder, network, f_cal, coil_q)

    # find the tone of the best code at the tank pins, where the search's close calls are made
    emf = math.sqrt(8 * 2 * r_source * 1e-3 * 10 ** (parameter("p_cal_dbm") / 10)) / 2
    best = max(range(CODES), key=lambda code: gain_db(network, tank, f_cal, code))
    share = abs(complex(input_share(network, tank, f_cal, best)))
    amplitude = emf * share * 10 ** (gain_db(network, tank, f_cal, best) / 20)

    # measure the detector slope there, then e0 at that det level
    simulate(folder, "detector", detector_deck(header, netlist, vdd, f_cal, f_clk, amplitude / 10 ** (1 / 20), amplitude))
    slope, det_level = read_detector(folder, f_cal, f_clk)
    simulate(folder, "comparator", comparator_deck(header, netlist, vdd, f_clk, det_level))
    e0, band = read_comparator(folder, vdd)

    result = Fit(tank, network, NoiseSources(drain_density, parameter("temp")), a1, a3, slope, e0, band, det_level,
                 fifteen, 100 * tank_error, 100 * input_error, sum(os.times()[:4]) - started)
    for line in describe(result, amplitude):
        progress(line)
    return result


def describe(result, amplitude):
    tank, network = result.tank, result.network
    bits = ", ".join(f"{share * 1e15:.2f}" for share in tank.c_bits)
    losses = ", ".join(f"{share * 1e6:.1f}" for share in tank.g_bits)
    return [
        f"tank: Ld {tank.inductance * 1e9:.4f} nH, C at code 0 {tank.c_fixed * 1e15:.2f} fF, bits {bits} fF a side",
        f"tank: G at code 0 {tank.g_fixed * 1e6:.1f} uS, bits {losses} uS, code 15 off superposition by "
        f"{result.fifteen_error_ff:+.4f} fF, worst impedance error {result.tank_error_pct:.2f}%",
        f"input: Cin {network.c_in * 1e12:.3f} pF, Lg {network.l_gate * 1e9:.3f} nH, Ls {network.l_source * 1e9:.3f} nH "
        f"with {network.r_source_path:.2f} ohm in the source path, Cgs {network.c_gs * 1e12:.4f} pF, "
        f"feedback {network.c_feedback * 1e15:.3f} fF, worst error {result.input_error_pct:.2f}%",
        f"cascode: {abs(network.cascode_gain):.4f} of gm {network.gm * 1e3:.3f} mS at {math.degrees(cmath.phase(network.cascode_gain)):+.2f} deg",
        f"pair: a1 {result.a1 * 1e3:.3f} mS, a3 {result.a3 * 1e3:.3f} mA/V^3, gate feed {network.r_bias:.0f} ohm, "
        f"drain noise {math.sqrt(result.noise.drain_density) * 1e12:.3f} pA/rtHz",
        f"detector: {result.slope_mv_db:.3f} mV/dB at {amplitude * 1e3:.1f} mV a side, det {result.det_level_v:.4f} V",
        f"comparator: e0 {result.e0_mv:.3f} mV, decided over {result.e0_band_mv:.3f} mV",
        f"fit took {result.cpu_seconds:.1f} CPU-s",
    ]
