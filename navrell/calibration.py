"""Whole-circuit calibration and receive-mode analysis"""

import os
import time

import numpy as np

from navrell import measure
from navrell.bench import ROOT, BenchError, includes, parameter, progress, run_ngspice

BAND = (2.400e9, 2.4835e9)
TRANSIENT_END = 1.40e-6
RESET_RELEASE = 25e-9

# logic and bridges
LOGIC = """
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model cal_logic d_cosim simulation="ivlng" sim_args=["./cal_search.vvp"]
aclk [clk_a rst_a beat_d] [clk_l rst_l beat_l] to_logic
asearch [clk_l rst_l beat_l] [c3_l c2_l c1_l c0_l sense_l rst_det_l hold_l strobe_l done_l] cal_logic
aout [c3_l c2_l c1_l c0_l sense_l rst_det_l hold_l strobe_l done_l] [c3_a c2_a c1_a c0_a sense_a rst_det_a hold_a strobe_a done_a] to_analog
"""

# kit buffers between logic and blocks
DRIVERS = """
xb3 code3 c3_a vdd 0 sg13g2_buf_1
xb2 code2 c2_a vdd 0 sg13g2_buf_1
xb1 code1 c1_a vdd 0 sg13g2_buf_1
xb0 code0 c0_a vdd 0 sg13g2_buf_1
xbs sense_en sense_a vdd 0 sg13g2_buf_1
xbr det_rst rst_det_a vdd 0 sg13g2_buf_1
xbh hold hold_a vdd 0 sg13g2_buf_1
xbt strobe strobe_a vdd 0 sg13g2_buf_1
xbb beat_d beat vdd 0 sg13g2_buf_1
"""

# circuit under test with its loads
CORE = """
.param emf = {sqrt(8*2*r_source*1e-3*pow(10, p_cal_dbm/10))/2}
.param c_load_um = {(-0.16+sqrt(0.0256+6*c_load*1e15))/3}
vsup vdd 0 {vdd}
iref vdd iref_pin 100u
rsp ep inp {r_source} temp=16.85
rsn en inn {r_source} temp=16.85
xdut inp inn outp outn iref_pin code3 code2 code1 code0 sense_en det_rst hold strobe beat vdd 0 navrell
XClp outp 0 cap_cmim w={c_load_um*1u} l={c_load_um*1u}
XCln outn 0 cap_cmim w={c_load_um*1u} l={c_load_um*1u}
"""


def transient_deck(header, netlist):
    period = "{1/f_clk}"
    return "\n".join([
        "* Calibration transient",
        includes(header, netlist),
        "* Trapezoidal steps at reltol 1e-3 hold the 16 ps step under the tone. Gear at 1e-4 rejected one",
        "* step in four and ran 3.5 times longer, for a detector level 1.4 mV lower at every code.",
        ".option method=trap reltol=1e-3",
        CORE,
        "vtp ep 0 sin(0 {emf} {f_cal})",
        "vtn en 0 sin(0 {-emf} {f_cal})",
        f"vclk clk_a 0 pulse(0 {{vdd}} 10n 200p 200p {{0.5/f_clk-200p}} {period})",
        f"vrst rst_a 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 200e-12:g} {{vdd}})",
        LOGIC,
        DRIVERS,
        ".save v(inp) v(inn) v(outp) v(outn) v(xdut.det) v(xdut.held) v(hold) v(done_a) v(code3) v(code2) v(code1) v(code0) i(vsup)",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 16p {TRANSIENT_END:g} 0 16p",
        "wrdata transient.txt v(inp) v(inn) v(outp) v(outn) v(xdut.det) v(xdut.held) v(hold) v(done_a) v(code3) v(code2) v(code1) v(code0)",
        ".endc",
        ".end",
    ])


def receive_deck(header, netlist, code, noise=True):
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    levels = "\n".join(f"vc{bit} c{bit}_a 0 {{{value}*vdd}}" for bit, value in zip((3, 2, 1, 0), bits))
    band = f"{BAND[0]:g} {BAND[1]:g}"
    return "\n".join([
        "* Receive mode at the calibrated code",
        includes(header, netlist),
        CORE,
        "vtp ep 0 dc 0 ac 1",
        "vtn en 0 dc 0 ac 0",
        "iop 0 outp dc 0 ac 0",
        "ion 0 outn dc 0 ac 0",
        levels,
        "vse sense_a 0 0",
        "vdr rst_det_a 0 0",
        "vho hold_a 0 0",
        "vst strobe_a 0 0",
        DRIVERS,
        "rbeat beat_d 0 1meg",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        "ac lin 501 2.2e9 2.7e9",
        "wrdata wide_p.txt v(inp) v(inn) i(vtp) i(vtn) v(outp) v(outn)",
        f"ac lin 168 {band}",
        "wrdata band_p.txt v(inp) v(inn) i(vtp) i(vtn) v(outp) v(outn)",
        "alter vtp acmag=0",
        "alter vtn acmag=1",
        "ac lin 501 2.2e9 2.7e9",
        "wrdata wide_n.txt v(inp) v(inn) i(vtp) i(vtn) v(outp) v(outn)",
        f"ac lin 168 {band}",
        "wrdata band_n.txt v(inp) v(inn) i(vtp) i(vtn) v(outp) v(outn)",
        "alter vtn acmag=0",
        "alter iop acmag=1",
        "alter ion acmag=-1",
        "ac lin 501 2.2e9 2.7e9",
        "wrdata zout.txt v(outp) v(outn)",
        "alter iop acmag=0",
        "alter ion acmag=0",
        "alter vtp acmag=1",
        *([f"noise v(outp,outn) vtp lin 168 {band}", "setplot previous", "wrdata noise.txt onoise_spectrum"] if noise else []),
        ".endc",
        ".end",
    ])


def excitation(table):
    """Pin voltages and currents into the pins, for one source driven."""
    return (measure.column(table, "v(inp)"), measure.column(table, "v(inn)"),
            -measure.column(table, "i(vtp)"), -measure.column(table, "i(vtn)"))


def chosen_code(table, vdd):
    end = measure.column(table, "time")
    done = measure.column(table, "v(done_a)")
    if done[-1] < vdd / 2:
        raise BenchError("the search never raised done")
    bits = [measure.column(table, f"v(code{bit})")[-1] > vdd / 2 for bit in (3, 2, 1, 0)]
    done_time = end[np.argmax(done > vdd / 2)]
    progress(f"search done at {done_time * 1e9:.1f} ns")

    # The tone gain window must lie in receive mode, with the tank settled on the code
    if done_time + 20e-9 > end[-1] - 20 / parameter("f_cal"):
        raise BenchError("done rose too late to leave 20 settled tone cycles in receive mode")
    return int("".join("1" if bit else "0" for bit in bits), 2)


def window_mean(time_axis, values, start, stop, points=256):
    """Mean of a waveform over a time window, on a uniform grid."""
    time_axis, values = measure.unique_times(time_axis, values)
    grid = np.linspace(start, stop, points)
    return float(np.mean(np.interp(grid, time_axis, values)))


def held_record(table, vdd, f_cal):
    """held, frozen 1 to 2 ns after each fall of hold (the end of clock 5), less det averaged
    over the two tone periods before the fall. det carries ripple at twice the tone, so its
    mean is the level that C_hold should have taken."""
    time_axis = measure.column(table, "time")
    hold = measure.column(table, "v(hold)")
    det = measure.column(table, "v(xdut.det)")
    held = measure.column(table, "v(xdut.held)")
    falls = np.nonzero((hold[:-1] > vdd / 2) & (hold[1:] <= vdd / 2))[0]
    record = []
    for index in falls:
        moment = time_axis[index]
        if moment + 2e-9 > time_axis[-1]:
            raise BenchError("the transient ends within 2 ns of a fall of hold")
        det_mean = window_mean(time_axis, det, moment - 2 / f_cal, moment)
        held_after = window_mean(time_axis, held, moment + 1e-9, moment + 2e-9)
        record.append((moment, held_after - det_mean))
    return record


def link_logic(folder):
    """Put the compiled search logic beside the deck, where d_cosim looks for it."""
    vvp = ROOT / "build" / "rtl" / "cal_search.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing: run make rtl first")
    link = folder / "cal_search.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)


def run(folder, header, netlist, noise=True):
    """Calibrate the whole circuit at the corner, then analyse receive mode at the chosen code."""
    vdd = parameter("vdd")
    f_cal = parameter("f_cal")
    started = time.process_time()
    children_before = sum(os.times()[2:4])

    # calibration transient
    link_logic(folder)
    deck = folder / "transient.sp"
    deck.write_text(transient_deck(header, netlist))
    progress("running the calibration transient")
    clock = time.time()
    run_ngspice(deck, folder / "transient.log")
    transient_cpu_seconds = sum(os.times()[2:4]) - children_before
    progress(f"transient took {time.time() - clock:.0f} s, {transient_cpu_seconds:.0f} CPU-s")
    table = measure.read_table(folder / "transient.txt", ["v(done_a)", "v(hold)", "v(xdut.det)"], min_rows=1000)
    code = chosen_code(table, vdd)
    for moment, difference in held_record(table, vdd, f_cal):
        progress(f"held minus mean det at the fall of hold, {moment * 1e9:8.2f} ns: {difference * 1e3:+.3f} mV")
    time_axis = measure.column(table, "time")
    tone_gain = measure.tone_gain_db(time_axis, measure.column(table, "v(outp)") - measure.column(table, "v(outn)"),
                                     measure.column(table, "v(inp)") - measure.column(table, "v(inn)"), f_cal)

    # receive mode at the chosen code
    deck = folder / "receive.sp"
    deck.write_text(receive_deck(header, netlist, code, noise))
    progress(f"running receive mode at code {code}")
    run_ngspice(deck, folder / "receive.log")
    names = ["v(inp)", "v(inn)", "i(vtp)", "i(vtn)", "v(outp)", "v(outn)"]
    wide_p, wide_n = (measure.read_table(folder / f"wide_{side}.txt", names, 400) for side in "pn")
    band_p, band_n = (measure.read_table(folder / f"band_{side}.txt", names, 100) for side in "pn")
    zout = measure.read_table(folder / "zout.txt", ["v(outp)", "v(outn)"], 400)

    def differential(first, second, name):
        return measure.column(first, name) - measure.column(second, name)

    wide_frequency = np.real(measure.column(wide_p, "frequency"))
    band_frequency = np.real(measure.column(band_p, "frequency"))
    gain_wide = measure.differential_gain_db(differential(wide_p, wide_n, "v(outp)"), differential(wide_p, wide_n, "v(outn)"),
                                             differential(wide_p, wide_n, "v(inp)"), differential(wide_p, wide_n, "v(inn)"))
    gain_band = measure.differential_gain_db(differential(band_p, band_n, "v(outp)"), differential(band_p, band_n, "v(outn)"),
                                             differential(band_p, band_n, "v(inp)"), differential(band_p, band_n, "v(inn)"))
    s11 = measure.sdd11_db(excitation(band_p), excitation(band_n), z0=parameter("r_source"))
    peak = measure.peak_frequency(wide_frequency, 10 ** (gain_wide / 20))
    zpeak = measure.peak_frequency(np.real(measure.column(zout, "frequency")),
                                   measure.column(zout, "v(outp)") - measure.column(zout, "v(outn)"))
    figures = {
        "code": code,
        "gain_2400_db": gain_band[0],
        "gain_2480_db": gain_band[-1],
        "gain_2440_db": float(np.interp(f_cal, wide_frequency, gain_wide)),
        "s11_max_db": measure.worst(s11, "max"),
        "peak_error_mhz": abs(peak - f_cal) / 1e6,
        "peak_offset_mhz": (peak - f_cal) / 1e6,
        "zpeak_error_mhz": abs(zpeak - f_cal) / 1e6,
        "tone_gain_db": tone_gain,
    }

    # noise at the chosen code
    if noise:
        table = measure.read_table(folder / "noise.txt", ["onoise_spectrum"], 100)
        if not np.allclose(np.real(measure.column(table, "frequency")), band_frequency, rtol=1e-9):
            raise BenchError("the noise and AC grids differ")
        transfer_p = measure.column(band_p, "v(outp)") - measure.column(band_p, "v(outn)")
        transfer_n = measure.column(band_n, "v(outp)") - measure.column(band_n, "v(outn)")
        nf = measure.noise_figure_db(np.abs(measure.column(table, "onoise_spectrum")), transfer_p, transfer_n,
                                     parameter("r_source"))
        figures["nf_max_db"] = measure.worst(nf, "max")

    figures["transient_cpu_seconds"] = transient_cpu_seconds
    figures["cpu_seconds"] = time.process_time() - started + sum(os.times()[2:4]) - children_before
    return figures
