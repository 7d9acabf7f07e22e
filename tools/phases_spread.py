import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import spice  # noqa: E402

BENCH = "phases"
CORNER = "tt_27C_1v80"
SAMPLES = 20
SPACINGS = ["spacing%d_ps" % index for index in range(1, 9)]
FIGURES = ["spacing_error_ps", *SPACINGS, "frequency_mhz", "band", "vint_v"]

# the bench prints its worst error with ten digits, so agreement within a femtosecond is expected
AGREEMENT_PS = 1e-3


class SpreadError(Exception):
    pass


@dataclass
class Sample:
    number: int
    spacings: np.ndarray
    worst_ps: float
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
    logs = [spec / BENCH / ("%s_sample_%d" % (corner, number)) / "run.log" for number in range(1, samples + 1)]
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
    return Sample(number, spacings, values["spacing_error_ps"], values["frequency_mhz"],
                  int(round(values["band"])), values["vint_v"])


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
    lines.append("sample  worst_ps  spacing  frequency_mhz  band  vint_v")
    for sample in samples:
        lines.append("%6d  %8.3f  %7d  %13.3f  %4d  %6.4f" % (
            sample.number, sample.worst_ps, sample.worst_spacing, sample.frequency_mhz, sample.band, sample.vint_v))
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
