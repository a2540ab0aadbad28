"""Gain profile reversals"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from navrell.profile import ProfileError, read_profile, reversals  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ProfileError("SIGNOFF_DIR not set: run this bench through signoff sim or signoff run")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise ProfileError(f"no simulator log at {log}")

    # count the reversals of the gain at f_cal
    gains = read_profile(log.read_text())
    peak = max(range(len(gains)), key=gains.__getitem__)
    print(f"# gain peaks at code {peak}, {gains[peak]:.4f} dB", file=sys.stderr, flush=True)
    print(f"reversals = {reversals(gains)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except ProfileError as error:
        print(f"gain_profile failed: {error}", file=sys.stderr)
        sys.exit(1)
