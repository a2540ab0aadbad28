"""Gain against bank code"""

import re

CODES = 16
RISE_DB = 0.05
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ProfileError(ValueError):
    """A gain profile that cannot be read or judged."""


def printed_figures(text):
    """Every 'name = value' line of a simulator log, each name once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        if name in figures:
            raise ProfileError(f"{name} printed twice")
        try:
            figures[name] = float(word)
        except ValueError:
            raise ProfileError(f"{name} is not a number: {word!r}") from None
    return figures


def read_profile(text):
    """The gain at every code, in dB, from a gain_profile log whose state checks all passed."""
    figures = printed_figures(text)
    if "state_faults" not in figures:
        raise ProfileError("the log has no state_faults, so the operating points were not checked")
    if figures["state_faults"] != 0:
        raise ProfileError(f"{figures['state_faults']:g} operating-point checks failed")
    names = [f"gain_code{code}_db" for code in range(CODES)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ProfileError(f"missing from the log: {', '.join(missing)}")
    gains = [figures[name] for name in names]
    if any(gain != gain or abs(gain) == float("inf") for gain in gains):
        raise ProfileError("a gain is not finite")
    return gains


def reversals(gains, rise_db=RISE_DB):
    """Codes at which the gain rises again by more than rise_db after it has fallen.

    The rise is taken from the lowest gain since the fall began, so a climb over several
    codes counts once, when it passes rise_db."""
    if len(gains) < 2:
        raise ProfileError("a profile needs at least two codes")
    count = 0
    falling = False
    lowest = None
    for previous, gain in zip(gains, gains[1:]):
        if gain < previous:
            lowest = gain if not falling else min(lowest, gain)
            falling = True
        elif falling and gain > lowest + rise_db:
            count += 1
            falling = False
    return count
