import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import hkmash, loopmeas

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
F_REF = 100e6
REF_PERIOD = 1 / F_REF
EDGE = 20e-12
DIV_DELAY = 150e-12
BITS_DELAY = 200e-12


def clock(rising, widths):
    changes = []
    for time, width in zip(rising, widths):
        changes.append((time, 1))
        changes.append((time + width, 0))
    return changes


def trapezoid(changes, t_end, level=0):
    points = [(0.0, level * VDD)]
    for time, new in changes:
        if time - EDGE / 2 <= points[-1][0] or time + EDGE / 2 >= t_end:
            continue
        points.append((time - EDGE / 2, level * VDD))
        points.append((time + EDGE / 2, new * VDD))
        level = new
    points.append((t_end, level * VDD))
    return np.array(points)


def build_loop(
    folder,
    frac=37,
    n_int=7,
    vco_scale=1.0,
    offset=lambda time: 0.0,
    reset_cycles=3,
    t_end=2e-6,
    t_step=0.5e-6,
    count_errors=(),
    late_ratio=False,
    locked=None,
    power=None,
    frac_en=1,
    names=None,
):
    """Write loop.dat and loop.par for a loop whose only phase error is offset(t).

    The divider runs reset_cycles cycles at D = N before the modulator starts, as it
    would while the logic is held in reset. count_errors lists (cycle, delta)
    pairs where the divider counts delta more than its d bits say, and
    late_ratio makes it count each D one cycle after the bits show it, as a
    divider that registers D at its output edge does.
    """
    folder = Path(folder)
    fraction = frac if frac_en else 0
    ratio = n_int + fraction / 127
    vco_nominal = REF_PERIOD / ratio
    vco_period = vco_nominal / vco_scale
    cycles = int(t_end / REF_PERIOD * vco_scale) + 20
    offsets = [0] * reset_cycles + hkmash.hkmash(frac, cycles, bool(frac_en))
    ratios = [n_int + value for value in offsets]

    # vco and divider
    vco_start = 5e-9
    vco_count = int((t_end - vco_start) / vco_period) + 2
    vco_rising = vco_start + vco_period * np.arange(vco_count)
    counts = list(ratios)
    if late_ratio:
        counts = [n_int] + counts[:-1]
    for cycle, delta in count_errors:
        counts[cycle] += delta
    index = np.concatenate(([0], np.cumsum(counts)))
    index = index[index < vco_count]
    div_rising = vco_rising[index] + DIV_DELAY

    # reference placed so that the corrected error is offset(t)
    mean = hkmash.phase_mean(frac, bool(frac_en)) if fraction else 0.0
    idle = reset_cycles + 1 if late_ratio else reset_cycles
    ref_rising = []
    for k in range(int(t_end / REF_PERIOD) + 2):
        time = div_rising[0] + k * REF_PERIOD + (mean - idle * fraction / 127) * vco_nominal
        ref_rising.append(time - offset(time))
    ref_rising = np.array(ref_rising)

    # d bits change shortly after each divider edge
    bit_changes = [[] for _ in range(4)]
    for time, value in zip(div_rising, ratios):
        for bit in range(4):
            bit_changes[bit].append((time + BITS_DELAY, (value >> bit) & 1))
    signals = {
        "ref": trapezoid(clock(ref_rising, [REF_PERIOD / 2] * len(ref_rising)), t_end),
        "div": trapezoid(clock(div_rising, np.diff(div_rising, append=div_rising[-1] + 1e-9) / 2), t_end),
        "fvco": trapezoid(clock(vco_rising, [vco_period / 2] * vco_count), t_end),
    }
    for bit in range(4):
        signals[f"d{bit}"] = trapezoid(bit_changes[bit], t_end, level=(n_int >> bit) & 1)
    signals["power"] = np.array(power if power is not None else [(0.0, 0.02), (t_end, 0.02)])
    if locked is not None:
        signals["locked"] = trapezoid(locked, t_end)

    grid = np.unique(np.concatenate([points[:, 0] for points in signals.values()]))
    names = names or {}
    header = ["time"] + [names.get(name, f"v({name})") for name in signals]
    table = [grid] + [np.interp(grid, points[:, 0], points[:, 1]) for points in signals.values()]
    np.savetxt(folder / "loop.dat", np.column_stack(table), fmt="%.12e", header=" ".join(header), comments="")
    (folder / "loop.par").write_text(
        f"vdd = {VDD}\nf_ref = {F_REF:.6e}\nn_int = {n_int}\nfrac = {frac}\n"
        f"frac_en = {frac_en}\nt_end = {t_end:.6e}\nt_step = {t_step:.6e}\n"
    )


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = loopmeas.main()
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


@pytest.fixture
def measure(tmp_path, monkeypatch, capsys):
    def go(**options):
        build_loop(tmp_path, **options)
        status, figures, errors = run(tmp_path, monkeypatch, capsys)
        assert status == 0, errors
        return figures
    return go


def test_locked_fractional(measure):
    figures = measure()
    assert figures["phase_error_ps"] < 5
    assert figures["phase_error_raw_ps"] > 100
    assert figures["freq_error_ppm"] < 1
    assert figures["wrong_counts"] == 0
    assert "lock_detect" not in figures


def test_locked_at_other_words(measure):
    for frac, n_int in ((1, 6), (126, 8), (64, 7)):
        figures = measure(frac=frac, n_int=n_int)
        assert figures["phase_error_ps"] < 5, frac
        assert figures["freq_error_ppm"] < 1, frac


def test_integer_mode(measure):
    figures = measure(frac_en=0)
    assert figures["phase_error_ps"] < 5
    assert figures["phase_error_raw_ps"] < 5


def test_slipping_loop(measure):
    figures = measure(vco_scale=1.005)
    assert figures["phase_error_ps"] > 200
    assert figures["freq_error_ppm"] == pytest.approx(5000, rel=0.01)


def test_fast_slip_does_not_average_away(measure):
    # an 8-cycle slip would wrap to a mean near zero with nearest-edge pairing
    figures = measure(vco_scale=1.125)
    assert figures["phase_error_ps"] > 1000


@pytest.mark.parametrize("shift", (50e-12, -50e-12))
def test_static_offset(measure, shift):
    figures = measure(offset=lambda time: shift)
    assert figures["phase_error_ps"] == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("first, second", ((30e-12, -70e-12), (-70e-12, 30e-12), (70e-12, -30e-12)))
def test_worst_window_in_either_order(measure, first, second):
    middle = 1.5e-6
    figures = measure(offset=lambda time: first if time < middle else second)
    assert figures["phase_error_ps"] == pytest.approx(70, abs=0.5)


@pytest.mark.parametrize("scale, expected", ((2.0, 1e6), (0.5, 5e5)))
def test_frequency_factor_of_two(measure, scale, expected):
    figures = measure(vco_scale=scale)
    assert figures["freq_error_ppm"] == pytest.approx(expected, rel=1e-3)


def test_power_average(measure):
    # 100 mW before the last microsecond, then 20 to 26 mW over 0.7 us and 26 to 40 mW over 0.3 us
    t_end = 2e-6
    start = t_end - 1e-6
    profile = [(0.0, 0.1), (start - 1e-12, 0.1), (start, 0.02), (1.7e-6, 0.026), (t_end, 0.04)]
    figures = measure(power=profile)
    assert figures["power_mw"] == pytest.approx(0.7 * 23 + 0.3 * 33, rel=1e-6)


def test_negative_power_fails(tmp_path, monkeypatch, capsys):
    build_loop(tmp_path, power=[(0.0, -0.02), (2e-6, -0.02)])
    status, figures, errors = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures


def test_settle_time(measure):
    t_step = 0.5e-6
    decay = 0.1e-6

    def offset(time):
        return 300e-12 * math.exp(-(time - t_step) / decay) if time >= t_step else 0.0

    figures = measure(offset=offset, t_step=t_step)

    edges = np.arange(200) * REF_PERIOD
    edges = edges[edges >= t_step - REF_PERIOD]
    values = np.array([offset(time) for time in edges])
    averages = np.convolve(values, np.ones(8) / 8, mode="valid")
    last = edges[7:][np.flatnonzero(averages > 200e-12)[-1]] - t_step
    assert figures["settle_us"] == pytest.approx(last * 1e6, abs=0.015)
    assert 0.05 < figures["settle_us"] < 0.2


@pytest.mark.parametrize(
    "changes, expected",
    (
        ([(0.4e-6, 1)], 1),
        ([], 0),
        ([(0.4e-6, 1), (1.2e-6, 0), (1.3e-6, 1)], 0),
        ([(0.4e-6, 1), (1.95e-6, 0)], 0),
    ),
)
def test_lock_detect(measure, changes, expected):
    figures = measure(locked=changes)
    assert figures["lock_detect"] == expected


def test_plain_column_names(measure):
    figures = measure(names={"ref": "ref", "div": "div", "power": "power"})
    assert figures["phase_error_ps"] < 5


def test_count_errors_are_counted(measure):
    figures = measure(count_errors=((20, 1), (25, -1)))
    assert figures["wrong_counts"] == 2
    assert figures["phase_error_ps"] < 5


def test_divider_registering_its_ratio(measure):
    figures = measure(late_ratio=True)
    assert figures["phase_error_ps"] < 5
    assert figures["wrong_counts"] == 0


def test_many_count_errors_are_all_counted(measure):
    figures = measure(count_errors=[(cycle, 1) for cycle in range(20, 60, 8)])
    assert figures["wrong_counts"] == 5


@pytest.mark.parametrize("cycle, delta", ((40, 1), (120, -1)))
def test_one_wrong_count(tmp_path, cycle, delta):
    build_loop(tmp_path, count_errors=((cycle, delta),))
    parameters = loopmeas.read_parameters(tmp_path / "loop.par")
    waves = loopmeas.read_waveforms(tmp_path / "loop.dat")
    assert loopmeas.wrong_counts(parameters, waves, 0.0) == 1
    divider = loopmeas.rising_edges(waves["time"], waves["div"], VDD)
    # a start after the wrong cycle leaves it out
    assert loopmeas.wrong_counts(parameters, waves, divider[cycle + 2]) == 0


def test_wrong_counts_needs_cycles(tmp_path):
    build_loop(tmp_path)
    parameters = loopmeas.read_parameters(tmp_path / "loop.par")
    waves = loopmeas.read_waveforms(tmp_path / "loop.dat")
    with pytest.raises(loopmeas.InputError):
        loopmeas.wrong_counts(parameters, waves, waves["time"][-1])


@pytest.mark.parametrize(
    "start_error, charge, change, expected",
    (
        (300e-12, 2e-13, 1e6, 0),
        (300e-12, -2e-13, 1e6, 1),
        (300e-12, 2e-13, -1e6, 1),
        (300e-12, -2e-13, -1e6, 2),
        (-300e-12, -2e-13, -1e6, 0),
        (-300e-12, 2e-13, -1e6, 1),
        (-300e-12, -2e-13, 1e6, 1),
        (-300e-12, 2e-13, 1e6, 2),
        (300e-12, 0.0, 1e6, 1),
    ),
)
def test_wrong_signs(start_error, charge, change, expected):
    assert loopmeas.wrong_signs(start_error, charge, change) == expected


# cp_i, cp_p and the frequency change of a run whose divider starts 300 ps late; the second case is the
# ss run with cp_i's UP and DN swapped, where cp_p's charge hid cp_i's in their sum
@pytest.mark.parametrize(
    "charge_i, charge_p, change, expected",
    (
        (8.9e-15, 66.5e-15, 1e6, 0),
        (-17.5e-15, 66.5e-15, 1e6, 1),
        (8.9e-15, -66.5e-15, -1e6, 2),
        (-8.9e-15, -66.5e-15, -1e6, 3),
        (8.9e-15, 66.5e-15, -1e6, 1),
    ),
)
def test_wrong_signs_judges_each_pump_alone(charge_i, charge_p, change, expected):
    assert loopmeas.wrong_signs(300e-12, charge_i, charge_p, change) == expected
    assert loopmeas.wrong_signs(-300e-12, -charge_i, -charge_p, -change) == expected


@pytest.mark.parametrize("values", ((0.0, 1e-13, 1e6), (300e-12, math.nan, 1e6), (300e-12, 1e-13, math.inf),
                                    (300e-12,)))
def test_wrong_signs_refuses_bad_input(values):
    with pytest.raises(loopmeas.InputError):
        loopmeas.wrong_signs(*values)


def test_net_charge():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    current = np.array([0.0, 10e-6, 10e-6, -20e-6])
    # 5 fC up to 1 ns, 20 fC to 3 ns, then -5 fC to 4 ns
    assert loopmeas.net_charge(time, current, 0.0, 4e-9) == pytest.approx(20e-15)
    assert loopmeas.net_charge(time, current, 1e-9, 3e-9) == pytest.approx(20e-15)
    with pytest.raises(loopmeas.InputError):
        loopmeas.net_charge(time, current, 0.0, 5e-9)


@pytest.mark.parametrize("before, after", ((700e6, 701e6), (701e6, 700e6)))
def test_mean_frequency(before, after):
    start = 100e-9
    early = start + np.arange(20) / before
    late = early[-1] + np.arange(1, 41) / after
    edges = np.concatenate((early, late))
    assert loopmeas.mean_frequency(edges, start, early[-1]) == pytest.approx(before, rel=1e-9)
    assert loopmeas.mean_frequency(edges, early[-1], late[-1]) == pytest.approx(after, rel=1e-9)
    # a window across both holds the mean over its whole periods
    both = loopmeas.mean_frequency(edges, start, late[-1])
    assert both == pytest.approx(59 / (19 / before + 40 / after), rel=1e-9)


def test_mean_frequency_needs_edges():
    with pytest.raises(loopmeas.InputError):
        loopmeas.mean_frequency(np.array([1e-9, 2e-9]), 0.0, 10e-9)


@pytest.mark.parametrize("frequency", (729e6, 364.5e6))
def test_fitted_frequency_averages_crossing_error(frequency):
    # alternate edges 1 ps early and late, as a coarse time step leaves them
    edges = 20e-9 + np.arange(60) / frequency + np.where(np.arange(60) % 2, 1e-12, -1e-12)
    fitted = loopmeas.fitted_frequency(edges, 20e-9, edges[-1])
    assert fitted == pytest.approx(frequency, rel=2e-5)
    # the two-edge reading over the first five periods misses by far more
    assert abs(loopmeas.mean_frequency(edges, edges[0], edges[5]) / frequency - 1) > 1e-4


def test_fitted_frequency_needs_edges():
    with pytest.raises(loopmeas.InputError):
        loopmeas.fitted_frequency(np.arange(7) * 1.4e-9, 0.0, 1e-8)


def pump_run(errors, gain, charge_at_zero, width=0.5e-9):
    """Reference and divider edges with the given detector errors, and a pump current that moves
    gain times each error plus charge_at_zero in a rectangular pulse at each reference edge."""
    reference = 20e-9 + np.arange(len(errors)) / F_REF
    divider = reference + np.asarray(errors)
    time = [0.0]
    current = [0.0]
    for edge, error in zip(reference, errors):
        level = (gain * error + charge_at_zero) / (width + 1e-12)
        time += [edge - 1e-12, edge, edge + width, edge + width + 1e-12]
        current += [0.0, level, level, 0.0]
    time.append(reference[-1] + REF_PERIOD)
    current.append(0.0)
    return np.array(time), np.array(current), reference, divider


ERRORS = (1.1e-9, 0.7e-9, 0.29e-9, -0.12e-9, 0.84e-9, -0.93e-9, 1.4e-9, 0.99e-9, -0.79e-9, 0.17e-9, 0.4e-9)


@pytest.mark.parametrize("charge_at_zero, balance", ((-0.16e-15, 80e-12), (0.16e-15, -80e-12), (-0.32e-15, 160e-12)))
def test_pump_offset_of_a_known_pump(charge_at_zero, balance):
    time, current, reference, divider = pump_run(ERRORS, 2e-6, charge_at_zero)
    gain, point = loopmeas.pump_offset(time, current, reference, divider)
    assert gain == pytest.approx(2e-6, rel=1e-6)
    assert point == pytest.approx(balance, abs=1e-15)


def test_pump_offset_refuses_a_pump_of_the_wrong_sign():
    time, current, reference, divider = pump_run(ERRORS, -2e-6, 0.0)
    with pytest.raises(loopmeas.InputError):
        loopmeas.pump_offset(time, current, reference, divider)


@pytest.mark.parametrize("errors", ((300e-12,) * 11, ERRORS[:6]))
def test_pump_offset_needs_varied_whole_cycles(errors):
    time, current, reference, divider = pump_run(errors, 2e-6, 0.0)
    with pytest.raises(loopmeas.InputError):
        loopmeas.pump_offset(time, current, reference, divider)


def test_stuck_bit_fails(tmp_path, monkeypatch, capsys):
    build_loop(tmp_path)
    path = tmp_path / "loop.dat"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(d0)")
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "0.0"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    status, figures, errors = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    build_loop(tmp_path)
    path = tmp_path / "loop.dat"
    table = [line.split() for line in path.read_text().splitlines()]
    column = table[0].index("v(fvco)")
    path.write_text("\n".join(" ".join(row[:column] + row[column + 1:]) for row in table) + "\n")
    status, figures, errors = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures
    assert "fvco" in errors


@pytest.mark.parametrize("name", ("loop.dat", "loop.par"))
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    build_loop(tmp_path)
    (tmp_path / name).unlink()
    status, figures, errors = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures


@pytest.mark.parametrize("token", ("1.8e-0x", "nan"))
def test_garbled_data_line_fails(tmp_path, monkeypatch, capsys, token):
    build_loop(tmp_path)
    path = tmp_path / "loop.dat"
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[2] = token
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    status, figures, errors = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures


def test_header_only_fails(tmp_path, monkeypatch, capsys):
    build_loop(tmp_path)
    path = tmp_path / "loop.dat"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    status, figures, errors = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures


def test_short_data_line_fails(tmp_path, monkeypatch, capsys):
    build_loop(tmp_path)
    path = tmp_path / "loop.dat"
    lines = path.read_text().splitlines()
    lines[300] = " ".join(lines[300].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    status, figures, errors = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures


@pytest.mark.parametrize("line", ("frac = thirty", "n_int 7", "t_step = 0.5u"))
def test_garbled_parameter_fails(tmp_path, monkeypatch, capsys, line):
    build_loop(tmp_path)
    path = tmp_path / "loop.par"
    path.write_text(path.read_text() + line + "\n")
    status, figures, errors = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures


def test_missing_parameter_fails(tmp_path, monkeypatch, capsys):
    build_loop(tmp_path)
    path = tmp_path / "loop.par"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("frac =")))
    status, figures, errors = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures


def test_run_ending_early_fails(tmp_path, monkeypatch, capsys):
    build_loop(tmp_path)
    path = tmp_path / "loop.par"
    path.write_text(path.read_text().replace("t_end = 2.000000e-06", "t_end = 2.500000e-06"))
    status, figures, errors = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures


def test_command_line(tmp_path):
    build_loop(tmp_path, locked=[(0.4e-6, 1)])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "tools.loopmeas"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == [
        "phase_error_ps",
        "phase_error_raw_ps",
        "freq_error_ppm",
        "power_mw",
        "lock_detect",
        "settle_us",
        "wrong_counts",
    ]


def test_command_line_without_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "tools.loopmeas"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("zeros", (1, 4))
def test_join_over_pipeline_zeros(zeros):
    model = hkmash.sequence(37, 40)
    offsets = np.concatenate(([-3, -3], np.zeros(zeros, dtype=np.int64), model))
    assert loopmeas.align_to_model(offsets, 37, 1, 3) == (2, -zeros)


def probed(sequence, moves):
    """The sequence with a phase probe's move and return at each (cycle, step, return delay)."""
    result = sequence.copy()
    for cycle, step, delay in moves:
        result[cycle] += step
        result[cycle + delay] -= step
    return result


def test_join_forgives_probe_moves():
    model = hkmash.sequence(37, 400)
    offsets = np.concatenate(([-3, -3], probed(model, [(70, 1, 2), (140, -1, 2), (210, 1, 5), (300, -1, 2)])))
    assert loopmeas.align_to_model(offsets, 37, 1, 3) == (2, 0)


def test_join_counts_moves_without_return():
    model = hkmash.sequence(37, 400)
    moved = model.copy()
    moved[[70, 140, 210, 300]] += 1
    with pytest.raises(loopmeas.InputError):
        loopmeas.align_to_model(np.concatenate(([-3, -3], moved)), 37, 1, 3)
    late = probed(model, [(70, 1, loopmeas.PROBE_RETURN + 1), (140, -1, loopmeas.PROBE_RETURN + 1)])
    with pytest.raises(loopmeas.InputError):
        loopmeas.align_to_model(np.concatenate(([-3, -3], late)), 37, 1, 3)


def test_join_refuses_another_word_with_probe_moves():
    other = hkmash.sequence(38, 400)
    offsets = np.concatenate(([-3, -3], probed(other, [(70, 1, 2), (140, -1, 2)])))
    with pytest.raises(loopmeas.InputError):
        loopmeas.align_to_model(offsets, 37, 1, 3)


def test_join_misses_counts():
    assert loopmeas.join_misses(np.array([0, 1, 0, -1, 0, 0])) == 0
    assert loopmeas.join_misses(np.array([0, 1, 0, 1, 0, 0])) == 2
    assert loopmeas.join_misses(np.array([0, 2, 0, -2, 0, 0])) == 2
    assert loopmeas.join_misses(np.array([1, -1, -1, 0, 0, 0])) == 1


def test_pump_probes_signs():
    from benches import loop

    netlist = "\n".join([
        ".subckt cp_i vdda vss up upb dn dnb ibias out",
        "XMSU out upb sp vdda sky130_fd_pr__pfet_01v8 L=1 W=2",
        "XMSD out dn sn vss sky130_fd_pr__nfet_01v8 L=1 W=1",
        "XMB1 ob out tl vss sky130_fd_pr__nfet_01v8 L=1 W=1",
        "Cw1 out vss 5f",
        ".ends",
        ".subckt cp_p vdda vss up upb dn dnb ibias ip0 ip1 ip2 ip3 out",
        "XMP sp upb out vdda sky130_fd_pr__pfet_01v8 L=1",
        "+ W=2",
        "XMN sn dn out vss sky130_fd_pr__nfet_01v8 L=1 W=1",
        ".ends",
    ])
    probes = loop.pump_probes(netlist)
    assert probes["xcp_i"] == [("@m.xip.xcp_i.xmsu.msky130_fd_pr__pfet_01v8[id]", 1),
                               ("@m.xip.xcp_i.xmsd.msky130_fd_pr__nfet_01v8[id]", -1)]
    assert probes["xcp_p"] == [("@m.xip.xcp_p.xmp.msky130_fd_pr__pfet_01v8[id]", -1),
                               ("@m.xip.xcp_p.xmn.msky130_fd_pr__nfet_01v8[id]", 1)]


def test_pump_probes_need_an_output_switch():
    from benches import loop

    netlist = ".subckt cp_i vdda vss out\nXMB1 ob out tl vss sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n"
    with pytest.raises(loop.BenchError):
        loop.pump_probes(netlist + ".subckt cp_p vdda vss out\n.ends\n")


def test_register_port_writes():
    from benches import loop

    rises = loop.reference_rises()
    writes = loop.register_writes(band=11, code=3)
    assert [address for _, address, _ in writes] == [4, 1, 2, 3, 0]
    assert writes[-1][2] == 0x0F
    lines = {line.split()[0]: line for line in loop.port_sources(rises, writes, 1.8).replace("\n+", " ").splitlines()}

    def level(name, time):
        words = lines[f"v{name}"].split("pwl(")[1].rstrip(")").split() if "pwl(" in lines[f"v{name}"] else ["0", "0"]
        points = np.array(words, dtype=float).reshape(-1, 2)
        assert np.all(np.diff(points[:, 0]) >= 0)
        return np.interp(time, points[:, 0], points[:, 1]) > 0.9

    for edge, address, data in writes:
        assert level("reg_we", rises[edge])
        assert [level(f"reg_addr{bit}", rises[edge]) for bit in range(4)] == [bool(address >> bit & 1) for bit in range(4)]
        assert [level(f"reg_wdata{bit}", rises[edge]) for bit in range(8)] == [bool(data >> bit & 1) for bit in range(8)]
    assert not level("reg_we", rises[writes[-1][0] + 1])


def test_a_short_run_joins_where_no_probe_pair_is_needed():
    # the alignment run of the ss loop bench: open-loop D = 4, then five cycles of N after the release;
    # a join two zeros short differs from these ratios by one +1/-1 pair, which only a probe may make
    offsets = np.array([-3] * 6 + [0] * 5)
    assert loopmeas.align_to_model(offsets, 37, 1, 8) == (6, -4)
