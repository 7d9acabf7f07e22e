import numpy as np
import pytest

from tools import phases_spread
from tools.phases_spread import SpreadError


def log_text(spacings, worst=None, frequency=800.1, band=12, vint=1.0456):
    worst = max(abs(value) for value in spacings) if worst is None else worst
    lines = ["probe 1: band 15, vint 0.9 V, 1.0618E+09 Hz", "phase_edge          =  2.843000e-09"]
    lines.append("spacing_error_ps = %.10e" % worst)
    lines += ["spacing%d_ps = %.10e" % (index, value) for index, value in enumerate(spacings, start=1)]
    lines += ["frequency_mhz = %.10e" % frequency, "band = %.6e" % band, "vint_v = %.10e" % vint]
    return "\n".join(lines) + "\n"


def write_samples(folder, logs, corner="tt_27C_1v80"):
    for number, text in enumerate(logs, start=1):
        run = folder / "spec" / "phases" / ("%s_sample_%d" % (corner, number))
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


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
