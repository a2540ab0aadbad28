"""Shared pieces of the command benches"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LEVELS = ["circuits/navrell.sp", "circuits/cap_bank.sp", "circuits/coil.sp"]


class BenchError(RuntimeError):
    """A bench that could not produce its figures."""


def environment():
    """The sign-off tool's run folder, header and netlist, which every command bench needs."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this bench through signoff sim or signoff run")
    folder = Path(os.environ["SIGNOFF_DIR"])
    return folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise BenchError(f"the corner gives no parameter {name}")
    return float(value)


def includes(header, netlist):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / level}"' for level in LEVELS]
    return "\n".join(lines)


def run_ngspice(deck_path, log_path):
    """Run one deck on one thread, and fail on any simulator error.

    The bench's own time-out in the sign-off configuration bounds the run, so that a slow,
    shared machine never turns a working simulation into a failure here."""
    done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    Path(log_path).write_text(text)
    bad = [line for line in text.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {done.returncode}"
        raise BenchError(f"{deck_path.name}: {reason}; see {log_path}")
    return text


def report(name, value):
    print(f"{name} = {value:.10g}", flush=True)


def progress(message):
    print(f"# {message}", file=sys.stderr, flush=True)
