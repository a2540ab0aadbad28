"""Stability bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import skrf  # noqa: E402

from navrell import measure  # noqa: E402
from navrell.bench import BenchError, environment, includes, parameter, progress, report, run_ngspice  # noqa: E402

CODES = (0, 15)
NAMES = [f"s_{row}_{col}" for row in range(1, 5) for col in range(1, 5)]


def deck(header, netlist, code):
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    levels = "\n".join(f"vc{bit} c{bit}_a 0 {{{value}*vdd}}" for bit, value in zip((3, 2, 1, 0), bits))
    return "\n".join([
        f"* Four-port S-parameters at code {code}",
        includes(header, netlist),
        ".param c_load_um = {(-0.16+sqrt(0.0256+6*c_load*1e15))/3}",
        "vsup vdd 0 {vdd}",
        "iref vdd iref_pin 100u",
        "vp1 inp 0 dc 0 ac 1 portnum 1 z0 {r_source}",
        "vp2 inn 0 dc 0 ac 1 portnum 2 z0 {r_source}",
        "vp3 port3 0 dc 0 ac 1 portnum 3 z0 {r_source}",
        "vp4 port4 0 dc 0 ac 1 portnum 4 z0 {r_source}",
        "* outputs DC-blocked into the ports",
        "cb3 outp port3 100p",
        "cb4 outn port4 100p",
        "xdut inp inn outp outn iref_pin code3 code2 code1 code0 sense_en det_rst hold strobe beat vdd 0 navrell",
        "XClp outp 0 cap_cmim w={c_load_um*1u} l={c_load_um*1u}",
        "XCln outn 0 cap_cmim w={c_load_um*1u} l={c_load_um*1u}",
        levels,
        "vse sense_a 0 0",
        "vdr rst_det_a 0 0",
        "vho hold_a 0 0",
        "vst strobe_a 0 0",
        "xb3 code3 c3_a vdd 0 sg13g2_buf_1",
        "xb2 code2 c2_a vdd 0 sg13g2_buf_1",
        "xb1 code1 c1_a vdd 0 sg13g2_buf_1",
        "xb0 code0 c0_a vdd 0 sg13g2_buf_1",
        "xbs sense_en sense_a vdd 0 sg13g2_buf_1",
        "xbr det_rst rst_det_a vdd 0 sg13g2_buf_1",
        "xbh hold hold_a vdd 0 sg13g2_buf_1",
        "xbt strobe strobe_a vdd 0 sg13g2_buf_1",
        "xbb beat_d beat vdd 0 sg13g2_buf_1",
        "rbeat beat_d 0 1meg",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        "sp dec 40 0.1e9 20e9",
        "wrdata sparameters.txt " + " ".join(NAMES),
        ".endc",
        ".end",
    ])


def mixed_mode(table, r_source):
    frequency = np.real(measure.column(table, "frequency"))
    matrix = np.zeros((len(frequency), 4, 4), dtype=complex)
    for row in range(4):
        for col in range(4):
            matrix[:, row, col] = measure.column(table, f"s_{row + 1}_{col + 1}")
    network = skrf.Network(frequency=frequency, s=matrix, z0=r_source, f_unit="Hz")
    # ports inp inn outp outn: pairs (0, 1) and (2, 3) become d0 d1 c0 c1
    network.se2gmm(p=2)
    return network.s


def two_port_mu(s):
    return measure.edwards_sinsky_mu(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])


def main():
    folder, header, netlist = environment()
    r_source = parameter("r_source")
    differential, common = [], []
    for code in CODES:
        path = folder / f"sparameters_{code}.sp"
        path.write_text(deck(header, netlist, code))
        progress(f"four-port run at code {code}")
        run_ngspice(path, folder / f"sparameters_{code}.log")
        (folder / "sparameters.txt").rename(folder / f"sparameters_{code}.txt")
        table = measure.read_table(folder / f"sparameters_{code}.txt", NAMES, min_rows=50)
        mixed = mixed_mode(table, r_source)
        differential.append(measure.worst(two_port_mu(mixed[:, 0:2, 0:2]), "min"))
        common.append(measure.worst(two_port_mu(mixed[:, 2:4, 2:4]), "min"))
        progress(f"code {code}: differential mu {differential[-1]:.4f}, common-mode mu {common[-1]:.4f}")
    report("mu_min", measure.worst(differential, "min"))
    report("mu_cm_min", measure.worst(common, "min"))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as error:
        print(f"stability failed: {error}", file=sys.stderr)
        sys.exit(1)
