"""Four-port S-parameters of the calibrated LNA"""

import os
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from navrell import calibration, measure  # noqa: E402
from navrell.bench import ROOT, BenchError, environment, includes, parameter, progress, report, run_ngspice  # noqa: E402

PORTS = ["inp", "inn", "outp", "outn"]
SWEEP = "ac lin 591 0.1e9 6e9"


def port_deck(header, netlist, code, driven):
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = [
        f"* Four-port view, port {driven + 1} driven",
        includes(header, netlist),
        "vsup vdd 0 {vdd}",
        "iref vdd iref_pin 100u",
        "xdut inp inn outp outn iref_pin code3 code2 code1 code0 sense_en det_rst hold strobe beat vdd 0 navrell",
    ]

    # ports, with an ideal DC block in the output fixtures
    for index, port in enumerate(PORTS):
        level = 1 if index == driven else 0
        node = f"b_{port}" if port.startswith("out") else port
        lines.append(f"vport_{port} s_{port} 0 dc 0 ac {level}")
        lines.append(f"rport_{port} s_{port} {node} {{r_source}}")
        if port.startswith("out"):
            lines.append(f"cblock_{port} b_{port} {port} 1")

    # receive mode at the code
    lines += [f"vc{bit} c{bit}_a 0 {{{value}*vdd}}" for bit, value in zip((3, 2, 1, 0), bits)]
    lines += ["vse sense_a 0 0", "vdr rst_det_a 0 0", "vho hold_a 0 0", "vst strobe_a 0 0",
              calibration.DRIVERS, "rbeat beat_d 0 1meg"]
    vectors = " ".join([f"v({port})" for port in PORTS] + [f"i(vport_{port})" for port in PORTS])
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "op", SWEEP,
              f"wrdata port{driven + 1}.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines)


def main():
    folder, header, netlist = environment()
    corner = os.environ["SIGNOFF_CORNER"]
    r_source = parameter("r_source")

    # code: given, or found by the calibration transient
    given = os.environ.get("NAVRELL_CODE", "").strip()
    if given:
        code = int(given)
        if not 0 <= code <= 15:
            raise BenchError(f"code {code} lies outside 0 to 15")
        progress(f"using the given code {code}")
    else:
        progress("calibrating to find the code")
        code = int(calibration.run(folder, header, netlist, noise=False)["code"])

    # one AC run a driven port
    names = [f"v({port})" for port in PORTS] + [f"i(vport_{port})" for port in PORTS]
    voltages, currents = [], []
    for driven in range(len(PORTS)):
        progress(f"driving port {driven + 1} ({PORTS[driven]}) at code {code}")
        deck = folder / f"port{driven + 1}.sp"
        deck.write_text(port_deck(header, netlist, code, driven))
        run_ngspice(deck, folder / f"port{driven + 1}.log")
        table = measure.read_table(folder / f"port{driven + 1}.txt", names, 500)
        voltages.append([measure.column(table, f"v({port})") for port in PORTS])
        currents.append([-measure.column(table, f"i(vport_{port})") for port in PORTS])
    frequency = np.real(measure.column(table, "frequency"))

    # S-parameters against r_source at every port
    admittance = measure.port_admittance(voltages, currents)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=skrf.network.y2s(admittance, z0=r_source), z0=r_source,
                           name=f"navrell_{corner}_code{code}")
    target = ROOT / "build" / "touchstone"
    target.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(str(target / network.name))
    progress(f"wrote {target / network.name}.s4p")

    # mixed-mode check figures, ports 1 and 2 the input pair
    mixed = network.copy()
    mixed.se2gmm(p=2)
    band = (frequency >= calibration.BAND[0]) & (frequency <= calibration.BAND[1])
    report("code", code)
    report("sdd11_band_max_db", measure.worst(measure.db20(mixed.s[band, 0, 0]), "max"))
    report("sdd21_2440_db", float(np.interp(parameter("f_cal"), frequency, measure.db20(mixed.s[:, 1, 0]))))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as error:
        print(f"touchstone failed: {error}", file=sys.stderr)
        sys.exit(1)
