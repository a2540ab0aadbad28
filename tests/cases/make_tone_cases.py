# Tone cases for the transient reader tests
"""Writes tone_repeated_times.txt and tone_time_backwards.txt in ngspice's wrdata layout.

Both hold a 0.1 V tone at 2.44 GHz on 0.6 V at v(outp) and a 10 mV tone at v(inp), 20 dB
apart, over 24 periods. In the first, twelve time points repeat over 10 to 65 rows each, as
ngspice writes them where a latch resolves at a clock edge: the rows before the last carry
values still moving toward the settled one. In the second, one time point steps back.
"""

import math
from pathlib import Path

FREQUENCY = 2.44e9
PERIODS = 24
HERE = Path(__file__).resolve().parent


def tone(time, phase):
    return 0.6 + 0.1 * math.sin(2 * math.pi * FREQUENCY * time + phase), 0.01 * math.sin(2 * math.pi * FREQUENCY * time)


def write(path, rows):
    lines = [" time                v(outp)             v(inp)"]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.name}, {len(rows)} rows", flush=True)


def repeated_times():
    points = 64 * PERIODS
    places = {200 + 97 * k: 10 + 5 * k for k in range(12)}
    rows = []
    for index in range(points + 1):
        time = index / (64 * FREQUENCY)
        output, source = tone(time, 0.3)
        count = places.get(index, 1)
        # Rows ahead of the last move from 0.5 V above the output and from zero at the source.
        for row in range(count - 1):
            rows.append((time, output + 0.5 * (count - 1 - row) / (count - 1), source * (row + 1) / count))
        rows.append((time, output, source))
    return rows


def time_backwards():
    rows = []
    for index in range(16 * PERIODS + 1):
        step = 298 if index == 300 else index
        time = step / (16 * FREQUENCY)
        rows.append((time, *tone(time, 0.0)))
    return rows


if __name__ == "__main__":
    write(HERE / "tone_repeated_times.txt", repeated_times())
    write(HERE / "tone_time_backwards.txt", time_backwards())
