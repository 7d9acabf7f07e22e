from pathlib import Path

import numpy as np
import pytest

from tools import phases_spread
from tools.phases_spread import SpreadError

CASES = Path(__file__).resolve().parent / "cases" / "phases"
VDD = 1.8


def log_text(spacings, worst=None, frequency=800.1, band=12, vint=1.0456, ring=2.5, buffer=30.0):
    worst = max(abs(value) for value in spacings) if worst is None else worst
    lines = ["search: held frequencies band 8 549.083 MHz, band 12 767.156 MHz"]
    lines.append("spacing_error_ps = %.10e" % worst)
    lines += ["spacing%d_ps = %.10e" % (index, value) for index, value in enumerate(spacings, start=1)]
    lines += ["ring_error_ps = %.10e" % ring, "buffer_error_ps = %.10e" % buffer]
    lines += ["frequency_mhz = %.10e" % frequency, "band = %d" % band, "vint_v = %.10e" % vint]
    return "\n".join(lines) + "\n"


def write_samples(folder, logs, corner="tt_27C_1v80"):
    for number, text in enumerate(logs, start=1):
        run = folder / "spec" / "phases" / ("%s_sample_%d" % (corner, number))
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)


# measurement on tables written by tests/cases/phases/make_waves.py: phases with known edge delays
# and ring nodes with known wave delays, at 800 MHz

def test_known_spacings():
    spacings = phases_spread.measure_file(CASES / "known.txt", VDD)
    assert 1 / spacings.period == pytest.approx(800e6, rel=1e-9)
    assert spacings.errors == pytest.approx([3.0, -5.0, 7.0, -5.0, -4.0, 5.0, 1.5, -2.5], abs=1e-6)

    # a ring node 2 ps late moves the crossings r(0) - r(4) and r(4) - r(0) by 1 ps each
    assert spacings.ring_errors == pytest.approx([-1.0, 0.0, 0.0, 1.0, -1.0, 0.0, 0.0, 1.0], abs=1e-6)
    figures = phases_spread.figures(spacings)
    assert figures["spacing_error_ps"] == pytest.approx(7.0, abs=1e-6)
    assert figures["spacing3_ps"] == pytest.approx(7.0, abs=1e-6)
    assert figures["ring_error_ps"] == pytest.approx(1.0, abs=1e-6)
    assert figures["buffer_error_ps"] == pytest.approx(7.0, abs=1e-6)
    assert sum(spacings.errors) == pytest.approx(0.0, abs=1e-6)


def test_doubled_delays_double_every_error():
    known = phases_spread.measure_file(CASES / "known.txt", VDD)
    doubled = phases_spread.measure_file(CASES / "doubled.txt", VDD)
    assert doubled.errors == pytest.approx(2 * known.errors, abs=1e-6)
    assert doubled.ring_errors == pytest.approx(2 * known.ring_errors, abs=1e-6)
    assert phases_spread.figures(doubled)["spacing_error_ps"] == pytest.approx(14.0, abs=1e-6)


def test_late_phase_lengthens_the_spacing_before_it():
    # ph3 5 ps late: spacing 3 (ph2 to ph3) is 5 ps long and spacing 4 (ph3 to ph4) 5 ps short
    spacings = phases_spread.measure_file(CASES / "late.txt", VDD)
    assert spacings.errors == pytest.approx([0.0, 0.0, 5.0, -5.0, 0.0, 0.0, 0.0, 0.0], abs=1e-6)
    assert spacings.ring_errors == pytest.approx(np.zeros(8), abs=1e-6)
    assert spacings.buffer_errors == pytest.approx(spacings.errors, abs=1e-6)


# ph2 and ph6 swapped, a run cut after five ph0 edges, no ph7 column, a value that is not a number
@pytest.mark.parametrize("name, message", [
    ("swapped.txt", "do not follow each other in order"),
    ("short.txt", "ph0 rises 5 times, 6 needed"),
    ("no_ph7.txt", "lacks v\\(ph7\\)"),
    ("garbled.txt", "not a number"),
])
def test_faulty_tables_fail(name, message):
    with pytest.raises(SpreadError, match=message):
        phases_spread.measure_file(CASES / name, VDD)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SpreadError, match="no waveform file"):
        phases_spread.measure_file(tmp_path / "phases.txt", VDD)


def test_spacing_errors_need_eight_phases():
    with pytest.raises(SpreadError, match="7 phases given"):
        phases_spread.spacing_errors([np.array([0.0])] * 7, 1.25e-9)


# spread over the samples' logs


# three samples whose spacing errors sum to zero, as the bench's do
FIRST = [1.0, -2.0, 0.5, 0.5, 3.0, -1.0, -1.5, -0.5]
SECOND = [-4.0, 2.0, 1.5, 0.5, -1.0, 1.0, 0.5, -0.5]
THIRD = [2.0, 0.0, -1.0, 1.0, 1.0, -3.0, 0.5, -0.5]


def test_known_spread(tmp_path):
    write_samples(tmp_path, [log_text(FIRST), log_text(SECOND), log_text(THIRD)])
    samples = phases_spread.read_samples(tmp_path, samples=3)
    figures = phases_spread.spread(samples)
    table = np.array([FIRST, SECOND, THIRD])
    assert figures["mean"][0] == pytest.approx(-1.0 / 3)
    assert figures["mean"] == pytest.approx(table.mean(axis=0))
    assert figures["sigma"][0] == pytest.approx(np.sqrt(((4 / 3) ** 2 + (11 / 3) ** 2 + (7 / 3) ** 2) / 2))
    assert figures["lowest"][0] == -4.0 and figures["highest"][0] == 2.0
    assert figures["lowest"][5] == -3.0 and figures["highest"][5] == 1.0


def test_worst_sample_and_spacing(tmp_path):
    write_samples(tmp_path, [log_text(FIRST), log_text(SECOND), log_text(THIRD)])
    samples = phases_spread.read_samples(tmp_path, samples=3)
    assert [sample.worst_ps for sample in samples] == [3.0, 4.0, 3.0]
    assert [sample.worst_spacing for sample in samples] == [5, 1, 6]
    assert phases_spread.worst(samples).number == 2
    text = phases_spread.report(samples)
    assert "worst of 3 samples: 4.000 ps in sample 2, spacing 1" in text


def test_worst_in_either_order(tmp_path):
    # a negative error of the larger size is the worst, whichever spacing or sample comes first
    write_samples(tmp_path, [log_text(SECOND[::-1]), log_text(FIRST[::-1])])
    samples = phases_spread.read_samples(tmp_path, samples=2)
    assert [sample.worst_spacing for sample in samples] == [8, 4]
    assert phases_spread.worst(samples).number == 1
    assert phases_spread.spread(samples)["lowest"][7] == -4.0
    assert phases_spread.spread(samples)["highest"][7] == 1.0


def test_spec_folder_is_accepted(tmp_path):
    write_samples(tmp_path, [log_text(FIRST), log_text(SECOND)])
    samples = phases_spread.read_samples(tmp_path / "spec", samples=2)
    assert len(samples) == 2


def test_missing_sample_fails(tmp_path, capsys):
    write_samples(tmp_path, [log_text(FIRST), log_text(SECOND)])
    with pytest.raises(SpreadError, match="1 of 3 sample runs are missing"):
        phases_spread.read_samples(tmp_path, samples=3)
    assert phases_spread.main([str(tmp_path), "--samples", "3"]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path):
    garbled = log_text(FIRST).replace("spacing3_ps = 5.0000000000e-01", "spacing3_ps = *****")
    assert garbled != log_text(FIRST)
    write_samples(tmp_path, [log_text(SECOND), garbled])
    with pytest.raises(SpreadError, match="sample 2: .*spacing3_ps"):
        phases_spread.read_samples(tmp_path, samples=2)


def test_worst_that_disagrees_fails(tmp_path):
    write_samples(tmp_path, [log_text(FIRST), log_text(SECOND, worst=2.0)])
    with pytest.raises(SpreadError, match="sample 2: spacing_error_ps"):
        phases_spread.read_samples(tmp_path, samples=2)


def test_report_exits_zero(tmp_path, capsys):
    write_samples(tmp_path, [log_text(FIRST), log_text(SECOND), log_text(THIRD)])
    assert phases_spread.main([str(tmp_path), "--samples", "3"]) == 0
    output = capsys.readouterr().out
    assert "      1   -0.333" in output
    assert "     2     4.000        1    2.500     30.000        800.100    12  1.0456" in output
