import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

PERIOD = 1.25e-9
VDD = 1.8
FIRST_RISE = 0.3e-9
BUFFER_DELAY = 80e-12
STEP = PERIOD / 16
STOP = 9.0e-9

# ring nodes swing between these levels
RING_LOW = 0.46
RING_HIGH = 1.63

# delays in ps: each phase's rising edge, and each ring node's whole wave
KNOWN_PHASES = [0.0, 3.0, -2.0, 5.0, 0.0, -4.0, 1.0, 2.5]
KNOWN_RING = [2.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]


def trapezoid(time, rise, low, high):
    """Trapezoid of the period whose rising edge crosses mid-level at rise. Each edge lasts a quarter of
    the period, and each level an eighth less than half of it."""
    theta = (time - rise + PERIOD / 8) % PERIOD
    quarter = PERIOD / 4
    share = np.select([theta < quarter, theta < PERIOD / 2, theta < PERIOD / 2 + quarter],
                      [theta / quarter, np.ones_like(theta), 1 - (theta - PERIOD / 2) / quarter], 0.0)
    return low + (high - low) * share


def waves(phases, ring):
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    columns = {"time": time}
    for index, delay in enumerate(phases):
        rise = FIRST_RISE + index * PERIOD / 8 + BUFFER_DELAY + delay * 1e-12
        columns[f"v(ph{index})"] = trapezoid(time, rise, 0.0, VDD)
    for index, delay in enumerate(ring):
        rise = FIRST_RISE + index * PERIOD / 8 + delay * 1e-12
        columns[f"v(xring.r{index})"] = trapezoid(time, rise, RING_LOW, RING_HIGH)
    return columns


def write(name, columns, rows=None):
    names = list(columns)
    table = np.array([columns[key] for key in names]).T
    if rows is not None:
        table = table[:rows]
    lines = [" ".join(f"{key:<16}" for key in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in table]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    known = waves(KNOWN_PHASES, KNOWN_RING)
    write("known.txt", known)
    write("doubled.txt", waves([2 * value for value in KNOWN_PHASES], [2 * value for value in KNOWN_RING]))
    write("late.txt", waves([0.0, 0.0, 0.0, 5.0, 0.0, 0.0, 0.0, 0.0], [0.0] * 8))

    swapped = dict(known)
    swapped["v(ph2)"], swapped["v(ph6)"] = known["v(ph6)"], known["v(ph2)"]
    write("swapped.txt", swapped)

    # ph0 rises five times before the cut, one fewer than a settling and four measured cycles need
    write("short.txt", known, rows=int(round(6.0e-9 / STEP)))
    write("no_ph7.txt", {key: value for key, value in known.items() if key != "v(ph7)"})

    write("garbled.txt", known)
    path = HERE / "garbled.txt"
    lines = path.read_text().splitlines()
    fields = lines[60].split()
    fields[4] = "*****"
    lines[60] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
