import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import spice  # noqa: E402
from tools.edges import edges  # noqa: E402

BENCH = "phases"
CORNER = "tt_27C_1v80"
SAMPLES = 20
PHASES = 8
SPACINGS = ["spacing%d_ps" % index for index in range(1, PHASES + 1)]
FIGURES = ["spacing_error_ps", *SPACINGS, "ring_error_ps", "buffer_error_ps", "frequency_mhz", "band", "vint_v"]

# measuring run: one settling cycle of ph0, then four measured ones; a second settling cycle moved no
# spacing by more than 0.02 ps in the nominal run and samples 1 and 2
SETTLE_CYCLES = 1
CYCLES = 4

# the window opens a 32nd of a period before the first measured ph0 edge
WINDOW_LEAD = 1 / 32

# a phase crossing counts again only after the wave has gone back below this share of vdd,
# and a ring crossing only after the difference has gone below minus this share
REARM = 0.3

# the bench prints its worst error with ten digits, so agreement within a femtosecond is expected
AGREEMENT_PS = 1e-3


class SpreadError(Exception):
    pass


@dataclass
class Spacings:
    period: float
    errors: np.ndarray
    ring_errors: np.ndarray

    @property
    def buffer_errors(self):
        return self.errors - self.ring_errors


def phase_names():
    return ["v(ph%d)" % index for index in range(PHASES)]


def ring_names():
    return ["v(xring.r%d)" % index for index in range(PHASES)]


def window_rises(time, wave, level, rearm, start, cycles):
    """The first `cycles` rising crossings of level after start."""
    found = edges(time, wave, level, rearm=rearm)
    found = found[found >= start][:cycles]
    if len(found) < cycles:
        raise SpreadError("%d rising crossings after %.4g s, %d needed" % (len(found), start, cycles))
    return found


def spacing_errors(rises, period):
    """Error of each of the eight spacings in ps, from each phase's rising crossings in one window.

    Spacing k runs from phase k - 1 to phase k, spacing 8 from phase 7 to the next phase 0, and each
    is compared with an eighth of the period, so the eight errors sum to zero.
    """
    if len(rises) != PHASES:
        raise SpreadError("%d phases given, %d needed" % (len(rises), PHASES))
    if not period > 0:
        raise SpreadError("period %g is not positive" % period)
    means = np.array([np.mean(times) for times in rises])
    steps = np.append(np.diff(means), means[0] + period - means[-1])

    # each phase must follow the one before it within the period
    if np.any(steps <= 0) or np.any(steps >= period):
        order = np.argsort(means)
        raise SpreadError("the phases do not follow each other in order (window order %s)"
                          % " ".join("ph%d" % index for index in order))
    return 1e12 * (steps - period / PHASES)


def measure(table, vdd, settle_cycles=SETTLE_CYCLES, cycles=CYCLES):
    """Period and spacing errors of the phases, and of the ring's crossings r(k) - r(k + 4), from the
    measuring run's table (time and the columns of phase_names and ring_names)."""
    missing = [name for name in ["time", *phase_names(), *ring_names()] if name not in table]
    if missing:
        raise SpreadError("measuring run lacks " + " ".join(missing))
    time = table["time"]
    level = vdd / 2
    rearm = REARM * vdd
    phases = [table[name] for name in phase_names()]
    ring = [table[name] for name in ring_names()]

    # period over the measured cycles of ph0
    reference = edges(time, phases[0], level, rearm=rearm)
    if len(reference) < settle_cycles + cycles + 1:
        raise SpreadError("ph0 rises %d times, %d needed" % (len(reference), settle_cycles + cycles + 1))
    first = reference[settle_cycles]
    period = (reference[settle_cycles + cycles] - first) / cycles
    start = first - WINDOW_LEAD * period
    errors = spacing_errors([window_rises(time, wave, level, rearm, start, cycles) for wave in phases], period)

    # the ring crossing that ph0's first measured edge follows opens the ring's window
    differences = [ring[index] - ring[(index + PHASES // 2) % PHASES] for index in range(PHASES)]
    crossings = edges(time, differences[0], 0.0, rearm=-rearm)
    before = crossings[crossings <= first]
    if len(before) == 0:
        raise SpreadError("no ring crossing precedes the first measured ph0 edge")
    ring_start = before[-1] - WINDOW_LEAD * period
    ring_errors = spacing_errors([window_rises(time, wave, 0.0, -rearm, ring_start, cycles)
                                  for wave in differences], period)
    return Spacings(period, errors, ring_errors)


def measure_file(path, vdd):
    """measure on the table that the measuring run wrote with wrdata."""
    try:
        table = spice.read_table(path)
    except spice.SimulationError as error:
        raise SpreadError(str(error)) from None
    return measure(table, vdd)


def figures(spacings):
    """The bench's figures from one measuring run, in ps."""
    values = {"spacing_error_ps": float(np.max(np.abs(spacings.errors)))}
    values.update({name: float(value) for name, value in zip(SPACINGS, spacings.errors)})
    values["ring_error_ps"] = float(np.max(np.abs(spacings.ring_errors)))
    values["buffer_error_ps"] = float(np.max(np.abs(spacings.buffer_errors)))
    return values


@dataclass
class Sample:
    number: int
    spacings: np.ndarray
    worst_ps: float
    ring_ps: float
    buffer_ps: float
    frequency_mhz: float
    band: int
    vint_v: float

    @property
    def worst_spacing(self):
        return int(np.argmax(np.abs(self.spacings))) + 1


def sample_logs(folder, corner=CORNER, samples=SAMPLES):
    """The run log of each sample, from a signoff run folder or its spec folder."""
    folder = Path(folder)
    spec = folder if (folder / BENCH).is_dir() else folder / "spec"
    logs = [spec / BENCH / ("%s_sample_%d" % (corner, number)) / "command.log" for number in range(1, samples + 1)]
    missing = [str(path) for path in logs if not path.is_file()]
    if missing:
        raise SpreadError("%d of %d sample runs are missing, first %s" % (len(missing), samples, missing[0]))
    return logs


def read_sample(number, text):
    try:
        values = spice.measures(text, FIGURES)
    except spice.SimulationError as error:
        raise SpreadError("sample %d: %s" % (number, error)) from None
    spacings = np.array([values[name] for name in SPACINGS])
    if not np.all(np.isfinite(spacings)):
        raise SpreadError("sample %d: a spacing is not finite" % number)

    # the printed worst must be the worst of the printed spacings
    if abs(np.max(np.abs(spacings)) - values["spacing_error_ps"]) > AGREEMENT_PS:
        raise SpreadError("sample %d: spacing_error_ps %g is not the largest spacing error %g"
                          % (number, values["spacing_error_ps"], np.max(np.abs(spacings))))
    return Sample(number, spacings, values["spacing_error_ps"], values["ring_error_ps"], values["buffer_error_ps"],
                  values["frequency_mhz"], int(round(values["band"])), values["vint_v"])


def read_samples(folder, corner=CORNER, samples=SAMPLES):
    return [read_sample(number, path.read_text(errors="replace"))
            for number, path in enumerate(sample_logs(folder, corner, samples), start=1)]


def spread(samples):
    """Mean, standard deviation (over samples, n - 1) and extremes of each spacing error, in ps."""
    if len(samples) < 2:
        raise SpreadError("a spread needs at least two samples, %d given" % len(samples))
    table = np.array([sample.spacings for sample in samples])
    return {
        "mean": table.mean(axis=0),
        "sigma": table.std(axis=0, ddof=1),
        "lowest": table.min(axis=0),
        "highest": table.max(axis=0),
    }


def worst(samples):
    return max(samples, key=lambda sample: sample.worst_ps)


def report(samples):
    figures = spread(samples)
    lines = ["spacing  mean_ps  sigma_ps  lowest_ps  highest_ps"]
    for index in range(len(SPACINGS)):
        lines.append("%7d  %7.3f  %8.3f  %9.3f  %10.3f" % (
            index + 1, figures["mean"][index], figures["sigma"][index],
            figures["lowest"][index], figures["highest"][index]))
    lines.append("")
    lines.append("sample  worst_ps  spacing  ring_ps  buffer_ps  frequency_mhz  band  vint_v")
    for sample in samples:
        lines.append("%6d  %8.3f  %7d  %7.3f  %9.3f  %13.3f  %4d  %6.4f" % (
            sample.number, sample.worst_ps, sample.worst_spacing, sample.ring_ps, sample.buffer_ps,
            sample.frequency_mhz, sample.band, sample.vint_v))
    lines.append("")
    last = worst(samples)
    lines.append("worst of %d samples: %.3f ps in sample %d, spacing %d"
                 % (len(samples), last.worst_ps, last.number, last.worst_spacing))
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="spread of the phases bench over its mismatch samples")
    parser.add_argument("folder", help="a signoff sim or signoff run folder, or its spec folder")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    options = parser.parse_args(arguments)
    try:
        text = report(read_samples(options.folder, options.corner, options.samples))
    except SpreadError as error:
        sys.stderr.write("phases_spread: %s\n" % error)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
