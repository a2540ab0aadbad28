"""LNA hand design"""

import argparse
import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


# hand equations, MOS Differential LNA Design Tutorial, sections 3 and 4

def cutoff_frequency(r_source, ls):
    """omega_T = gm / Cgs = Rs / Ls, rad/s."""
    return r_source / ls


def noise_parameter(delta, alpha, gamma):
    return delta * alpha ** 2 / (5 * gamma)


def optimal_q(p):
    return math.sqrt(1 + 1 / p)


def gate_inductance(q, r_source, omega0, ls):
    return q * r_source / omega0 - ls


def gate_capacitance(omega0, lg, ls):
    return 1 / (omega0 ** 2 * (lg + ls))


def gate_width(cgs, cox, l_min):
    return 1.5 * cgs / (cox * l_min)


def transconductance(omega_t, cgs):
    return omega_t * cgs


def minimum_noise_factor(gamma, alpha, omega0, omega_t, p, c):
    return 1 + 2 * gamma / alpha * (omega0 / omega_t) * math.sqrt(p) * (abs(c) + math.sqrt(p) + math.sqrt(1 + p))


def load_inductance(f0, c_out):
    return 1 / ((2 * math.pi * f0) ** 2 * c_out)


# kit device sizing

@dataclass
class Device:
    gm: float
    cgs: float
    vgs: float


def mim_capacitance(side_um, density=1.5e-15, perimeter=40e-18):
    """cap_cmim of a square side at typical: area plus perimeter terms."""
    return density * side_um ** 2 + perimeter * 4 * side_um


def mim_side(capacitance, density=1.5e-15, perimeter=40e-18):
    a, b, c = density, 4 * perimeter, -capacitance
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def characterise(width, fingers, current, vds=0.35):
    """gm, Cgs and Vgs of an sg13_lv_nmos at one drain current, typical corner."""
    deck = f"""* input device at {current * 1e3:.2f} mA
.lib cornerMOSlv.lib mos_tt
vd d 0 {vds}
vg g 0 0.5
XM1 d g 0 0 sg13_lv_nmos w={width} l=0.13u ng={fingers}
.control
set num_threads=1
let vgv = 0.3
while vgv < 0.9
  alter vg = vgv
  op
  if -i(vd) > {current}
    break
  end
  let vgv = vgv + 0.001
end
echo "vgs = $&vgv"
print @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[cgs]
.endc
.end
"""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with tempfile.TemporaryDirectory() as folder:
        init = Path(pdk, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        (Path(folder) / ".spiceinit").write_text(init.read_text())
        (Path(folder) / "device.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "device.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
    values = dict(re.findall(r"(?m)^(?:@n\.xm1\.nsg13_lv_nmos\[)?(vgs|gm|cgs)\]?\s*=\s*(\S+)", done.stdout))
    if set(values) != {"vgs", "gm", "cgs"}:
        raise RuntimeError(f"device characterisation failed:\n{done.stdout[-2000:]}")
    return Device(float(values["gm"]), float(values["cgs"]), float(values["vgs"]))


@dataclass
class Targets:
    f_cal: float = 2.44e9
    r_source: float = 50.0
    coil_q: float = 6.0
    c_load: float = 0.4e-12
    tail_current: float = 3e-3
    input_width: str = "150u"
    input_fingers: int = 30
    intrinsic_resistance: float = 35.0
    gate_source_total: float = 0.54e-12
    input_resonance: float = 2.385e9
    c_in: float = 10e-12
    load_inductance: float = 4.5e-9


def size(targets, device):
    """Coils and capacitors of the input network and tank."""
    omega_cal = 2 * math.pi * targets.f_cal
    omega_t = device.gm / targets.gate_source_total
    ls = targets.intrinsic_resistance / omega_t
    # Cin in series with the gate-source capacitance sets the input resonance.
    c_series = 1 / (1 / targets.gate_source_total + 1 / targets.c_in)
    lg = 1 / ((2 * math.pi * targets.input_resonance) ** 2 * c_series) - ls
    mim = targets.gate_source_total - device.cgs
    coil_loss = omega_cal * (lg + ls) / targets.coil_q
    tank = 1 / (omega_cal ** 2 * targets.load_inductance)
    return {
        "omega_t": omega_t,
        "ls": ls,
        "lg": lg,
        "gate_source_mim": mim,
        "gate_source_mim_side_um": mim_side(mim),
        "input_resistance": targets.intrinsic_resistance + coil_loss,
        "tank_capacitance": tank,
    }


def netlist_values():
    """The coil and MIM sizes that the netlists carry."""
    top = (ROOT / "circuits/navrell.sp").read_text()
    pair = (ROOT / "circuits/lna_pair.sp").read_text()
    coils = dict(re.findall(r"(?m)^XL([gsd])p \S+ \S+ coil l_coil=(\S+)n$", top))
    mim = re.search(r"(?m)^XC1 gp sp cap_cmim w=(\S+)u", pair)
    return {"lg": float(coils["g"]) * 1e-9, "ls": float(coils["s"]) * 1e-9, "ld": float(coils["d"]) * 1e-9,
            "gate_source_mim_side_um": float(mim[1])}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    omega0 = 2 * math.pi * 2.65e9
    print("Tutorial, section 4, with its own inputs")
    p = noise_parameter(2, 0.9, 2)
    q = optimal_q(p)
    lg = gate_inductance(q, 50, omega0, 0.5e-9)
    cgs = gate_capacitance(omega0, lg, 0.5e-9)
    print(f"  omega_T {cutoff_frequency(50, 0.5e-9):.3e} rad/s, p {p:.3f}, Q {q:.2f}, Lg {lg * 1e9:.2f} nH, Cgs {cgs * 1e12:.3f} pF")
    print(f"  W {gate_width(cgs * 1e12, 3.419e-3, 0.6):.0f} um, gm {transconductance(1e11, cgs):.4f} S, "
          f"Fopt {10 * math.log10(minimum_noise_factor(2, 0.9, omega0, 5e10, p, 0.4)):.2f} dB")

    targets = Targets()
    per_side = targets.tail_current / 2
    print(f"Input device {targets.input_width} at {per_side * 1e3:.2f} mA, typical corner")
    device = characterise(targets.input_width, targets.input_fingers, per_side)
    print(f"  gm {device.gm * 1e3:.2f} mS, Cgs {device.cgs * 1e15:.1f} fF, Vgs {device.vgs:.3f} V")
    sizes = size(targets, device)
    print("Sizes")
    print(f"  omega_T {sizes['omega_t']:.3e} rad/s with the gate-source MIM")
    print(f"  Ls {sizes['ls'] * 1e9:.3f} nH, Lg {sizes['lg'] * 1e9:.3f} nH (input resonance {targets.input_resonance / 1e9:.3f} GHz)")
    print(f"  gate-source MIM {sizes['gate_source_mim'] * 1e12:.3f} pF, side {sizes['gate_source_mim_side_um']:.2f} um")
    print(f"  Re Zin {sizes['input_resistance']:.1f} ohm a side with coil loss")
    print(f"  tank {sizes['tank_capacitance'] * 1e12:.3f} pF a side at {targets.f_cal / 1e9:.2f} GHz with Ld {targets.load_inductance * 1e9:.1f} nH")
    carried = netlist_values()
    print("Netlist, refined from this first cut in the typical AC runs")
    print(f"  Ls {carried['ls'] * 1e9:.3f} nH, Lg {carried['lg'] * 1e9:.3f} nH, Ld {carried['ld'] * 1e9:.3f} nH, MIM side {carried['gate_source_mim_side_um']:.2f} um")


if __name__ == "__main__":
    main()
