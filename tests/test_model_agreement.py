import sys
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

from model.loop import Loop, design_point, driven_response
from tools import hkmash, loopmeas

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import loop as bench  # noqa: E402
from test_loopmeas import build_loop  # noqa: E402

CORNERS = ("tt_27C_1v80", "ss_125C_1v71", "ff_n40C_1v89")
LIMIT = 20

# Records of the loop bench at each corner. The earlier ones carry no transimpedance of the
# filter, so the model runs them with its two fitted poles.
RECORDS = ([f"model-cycles-transimpedance-{corner}" for corner in CORNERS]
           + [f"model-cycles-{corner}" for corner in CORNERS])

# listed misses of model_agreement, each with its row in signoff/pending
MISSES = {
    "model-cycles-tt_27C_1v80": "the record of 9737929 reads 21.17 % without the filter's transimpedance "
                                "(failure note model-frequency-in-cycle)",
    "model-cycles-ss_125C_1v71": "the record of 9dbc488 reads 39.45 % without the filter's transimpedance "
                                 "(failure note model-frequency-in-cycle)",
}
LOOP_FIELDS = {field.name for field in fields(Loop)}


def case_path(record):
    return ROOT / "tests" / "cases" / f"{record}.txt"


def corner_of(record):
    return record.rsplit("-", 1)[1]


def load(path):
    scalars, columns = loopmeas.read_cycles(path)
    loop = Loop(**{name: value for name, value in scalars.items() if name in LOOP_FIELDS})
    return loop, scalars, columns


def agreement(loop, scalars, columns, y=None, start=None):
    y = columns["y"] if y is None else y
    start = scalars["divider_start"] if start is None else start
    model, frequency = driven_response(loop, y, int(scalars["frac"]), start, scalars["step_s"],
                                       scalars["frequency_error"])
    return loopmeas.agreement(model, frequency, columns["error_s"], columns["frequency_hz"])


def delayed(scalars, columns):
    """The run's sequence one cycle late, from the divider phase that goes with it."""
    y = np.concatenate(([int(scalars["y_before"])], columns["y"][:-1]))
    start = scalars["divider_start"] - (scalars["y_before"] - scalars["frac"] / hkmash.MODULUS)
    return y, start


# the recorded transistor runs

@pytest.mark.parametrize("record", [
    pytest.param(record, marks=pytest.mark.xfail(strict=True, reason=MISSES[record])) if record in MISSES else record
    for record in RECORDS])
def test_the_model_agrees_with_the_run(record):
    assert max(agreement(*load(case_path(record)))) <= LIMIT


@pytest.mark.parametrize("record", RECORDS)
@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_a_loop_gain_off_by_two_fails(record, scale):
    loop, scalars, columns = load(case_path(record))
    wrong = replace(loop, kp=scale * loop.kp, ki=scale * loop.ki)
    assert max(agreement(wrong, scalars, columns)) > LIMIT


@pytest.mark.parametrize("record", RECORDS)
def test_a_sequence_shifted_by_one_cycle_fails(record):
    loop, scalars, columns = load(case_path(record))
    y, start = delayed(scalars, columns)
    assert max(agreement(loop, scalars, columns, y, start)) > LIMIT


@pytest.mark.parametrize("corner", CORNERS)
def test_the_two_fitted_poles_agree_less_well(corner):
    loop, scalars, columns = load(case_path(f"model-cycles-transimpedance-{corner}"))
    assert loop.prop_numerator is not None
    two_poles = replace(loop, prop_numerator=None, prop_denominator=None)
    assert max(agreement(two_poles, scalars, columns)) > max(agreement(loop, scalars, columns))


@pytest.mark.parametrize("record", RECORDS)
def test_the_case_names_its_run(record):
    corner = corner_of(record)
    text = case_path(record).read_text()
    assert f"at {corner}" in text and "from commit " in text and "local changes" not in text
    assert f"--corner {corner}" in text


# the comparison on a loop of known response

def model_run(loop, cycles, step=-300e-12, start=0.25, frequency_error=2e-4):
    y = hkmash.sequence(37, cycles + 20)[20:]
    error, frequency = driven_response(loop, y, 37, start, step, frequency_error)
    return y, error, frequency


def test_a_model_agrees_with_itself():
    loop = replace(design_point(), n=7 + 37 / 127)
    _, error, frequency = model_run(loop, 40)
    _, model, model_frequency = model_run(loop, 40)
    assert loopmeas.agreement(model, model_frequency, error, frequency) == (0.0, 0.0)


def test_the_sequence_moves_the_frequency():
    loop = replace(design_point(), n=7 + 37 / 127)
    y, error, frequency = model_run(loop, 40, step=0.0, frequency_error=0.0)
    flat, _ = driven_response(loop, np.zeros(40), 0, 0.0, 0.0)
    assert np.max(np.abs(frequency)) > 0 and np.all(flat == 0)
    later, later_frequency = driven_response(loop, np.roll(y, 1), 37, 0.25, 0.0)
    assert max(loopmeas.agreement(later, later_frequency, error, frequency)) > LIMIT


def test_the_starting_error_is_the_step():
    loop = replace(design_point(), n=7 + 37 / 127)
    _, error, _ = model_run(loop, 10)
    assert error[0] == pytest.approx(300e-12, abs=1e-12)


def test_agreement_is_a_share_of_each_peak():
    errors = np.array([300e-12, 200e-12, 100e-12])
    frequency = np.array([1e5, 4e5, 2e5])
    phase, freq = loopmeas.agreement(errors + [0, 30e-12, 0], frequency - [0, 0, 1e5], errors, frequency)
    assert phase == pytest.approx(10) and freq == pytest.approx(25)


@pytest.mark.parametrize("model, run", [(np.zeros(3), np.zeros(3)), (np.zeros(2), np.ones(3)),
                                        (np.full(3, np.nan), np.ones(3))])
def test_agreement_refuses_what_it_cannot_compare(model, run):
    with pytest.raises(loopmeas.InputError):
        loopmeas.agreement(model, model, run, run)


# the record that the bench writes

@pytest.fixture
def recorded(tmp_path):
    build_loop(tmp_path, vco_scale=1.0005, t_end=2e-6, t_step=0.5e-6, offset=lambda time: 50e-12)
    parameters = loopmeas.read_parameters(tmp_path / "loop.par")
    waves = loopmeas.read_waveforms(tmp_path / "loop.dat")
    after, errors = bench.corrected_response(parameters, waves, 0.3e-6)
    return parameters, waves, after, errors


def test_the_record_follows_the_logic(recorded):
    parameters, waves, after, errors = recorded
    record = loopmeas.model_cycles(parameters, waves, 0.3e-6, after, errors)
    target = (7 + 37 / 127) * 100e6
    assert record["frequency_hz"] == pytest.approx(5e-4 * target, rel=1e-3)
    assert record["error_s"] == pytest.approx(errors[:-1])
    assert record["cycle"].size == after.size - 1

    # y and the phase before it continue the modulator's own sequence
    whole = "".join(f"{value:+d}" for value in hkmash.sequence(37, 400))
    shown = "".join(f"{value:+d}" for value in np.concatenate(([record["y_before"]], record["y"][:30])))
    assert shown in whole
    sequence = hkmash.sequence(37, 4000)
    mean = hkmash.phase_mean(37, True)
    for cycle in range(3, 400):
        if np.array_equal(sequence[cycle:cycle + 31], np.concatenate(([record["y_before"]], record["y"][:30]))):
            start = hkmash.divider_phase(sequence[:cycle + 1], 37)[-1] - mean
            if start == pytest.approx(record["divider_start"], abs=1e-9):
                break
    else:
        pytest.fail("no cycle of the sequence has the recorded divider phase")


def test_the_record_needs_successive_divider_edges(recorded):
    parameters, waves, after, errors = recorded
    with pytest.raises(loopmeas.InputError):
        loopmeas.model_cycles(parameters, waves, 0.3e-6, after[::2], errors[::2])


def test_the_record_reads_back(recorded, tmp_path):
    parameters, waves, after, errors = recorded
    record = loopmeas.model_cycles(parameters, waves, 0.3e-6, after, errors)
    record.update(step_s=-300e-12, frequency_error=1e-4)
    loop = replace(design_point(), n=7 + 37 / 127)
    path = tmp_path / "model_cycles.txt"
    loopmeas.write_cycles(path, record, {"kp": loop.kp, "ip_up": None}, ["written by a test"])
    scalars, columns = loopmeas.read_cycles(path)
    assert scalars["kp"] == loop.kp and "ip_up" not in scalars
    assert scalars["divider_start"] == record["divider_start"]
    assert np.array_equal(columns["y"], record["y"])
    assert np.array_equal(columns["frequency_hz"], record["frequency_hz"])


@pytest.mark.parametrize("damage", ["drop a scalar", "garble a row", "short row", "no header", "renumber"])
def test_a_damaged_record_fails(recorded, tmp_path, damage):
    parameters, waves, after, errors = recorded
    record = loopmeas.model_cycles(parameters, waves, 0.3e-6, after, errors)
    record.update(step_s=-300e-12, frequency_error=1e-4)
    path = tmp_path / "model_cycles.txt"
    loopmeas.write_cycles(path, record, {"kp": 1e8})
    lines = path.read_text().splitlines()
    header = lines.index(" ".join(loopmeas.CYCLE_COLUMNS))
    if damage == "drop a scalar":
        lines = [line for line in lines if not line.startswith("y_before")]
    elif damage == "garble a row":
        lines[header + 3] = lines[header + 3].replace(" ", " x", 1)
    elif damage == "short row":
        lines[header + 3] = " ".join(lines[header + 3].split()[:3])
    elif damage == "no header":
        del lines[header]
    else:
        lines[header + 3] = "7 " + " ".join(lines[header + 3].split()[1:])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loopmeas.InputError):
        loopmeas.read_cycles(path)
