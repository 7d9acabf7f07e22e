"""Lock figures of the closed-loop run, read from $SIGNOFF_DIR/loop.dat and loop.par."""

import math
import os
import re
import sys

import numpy as np

from tools import edges, hkmash, spice

SPAN = 1e-6
WINDOW = 8
SETTLE_LIMIT = 200e-12
MAX_LATENCY = 2
# d bits read a quarter period after a divider edge may disagree with the model near a join
JOIN_LIMIT = 3
END_TOLERANCE = 1e-12

# the first d bits read may already be a few modulator cycles in, or its pipeline may still give zeros
MODEL_SKIP = 4
LEAD_ZEROS = 8
# the lock detector's phase probe moves one ratio by a VCO period and returns it two or more cycles later
PROBE_RETURN = 8

COLUMNS = ("ref", "div", "d0", "d1", "d2", "d3", "fvco", "power")
PARAMETERS = ("vdd", "f_ref", "n_int", "frac", "frac_en", "t_end", "t_step")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PARAMETER_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
VECTOR_NAME = re.compile(r"^v\((.+)\)$")


class InputError(Exception):
    pass


def read_parameters(path, window=True):
    """The run's parameters; window=False accepts a run that ends before a whole window after the step."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None

    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = PARAMETER_LINE.match(line)
        if not match:
            raise InputError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
        name, text = match.groups()
        if name in values:
            raise InputError(f"{path}:{number}: {name} given twice")
        values[name] = float(text)

    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise InputError(f"{path}: missing {', '.join(missing)}")

    for name in ("n_int", "frac", "frac_en"):
        if values[name] != int(values[name]):
            raise InputError(f"{path}: {name} must be an integer, got {values[name]}")
        values[name] = int(values[name])
    if values["frac_en"] not in (0, 1):
        raise InputError(f"{path}: frac_en must be 0 or 1")
    if not 0 <= values["frac"] < hkmash.MODULUS:
        raise InputError(f"{path}: frac must be 0 to {hkmash.MODULUS - 1}")
    if not 3 <= values["n_int"] <= 12:
        raise InputError(f"{path}: n_int out of the divider's range")
    for name in ("vdd", "f_ref", "t_end"):
        if values[name] <= 0:
            raise InputError(f"{path}: {name} must be positive")
    if window and not 0 <= values["t_step"] < values["t_end"] - SPAN:
        raise InputError(f"{path}: t_step must lie before the last microsecond")
    return values


def column_name(raw):
    name = raw.strip().lower()
    match = VECTOR_NAME.match(name)
    return match.group(1).strip() if match else name


def read_waveforms(path):
    try:
        table = spice.read_table(path)
    except spice.SimulationError as error:
        raise InputError(str(error)) from None

    names = list(table)
    waves = {"time": table[names[0]]}
    for name in names[1:]:
        plain = column_name(name)
        if plain in waves:
            raise InputError(f"{path}: repeated column name {plain}")
        waves[plain] = table[name]
    if np.any(np.diff(waves["time"]) < 0):
        raise InputError(f"{path}: time goes backwards")
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise InputError(f"{path}: missing column {', '.join(missing)}")
    return waves


def rising_edges(time, values, vdd):
    """Rising vdd/2 crossings, each counted only after the signal has been below 0.4 vdd."""
    return edges.edges(time, values, vdd / 2, rising=True, rearm=0.4 * vdd)


def sliding_mean(values, width):
    if values.size < width:
        return np.zeros(0)
    total = np.concatenate(([0.0], np.cumsum(values)))
    return (total[width:] - total[:-width]) / width


def window_average(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (stop - start))


def ratio_sequence(waves, div_edges, vdd, ref_period, t_last):
    """Divider ratio presented after each divider edge, read from the d bits.

    The logic presents a new D right after the divider edge, so the bits are
    read a quarter reference period after edge j, or halfway to edge j + 1
    if that is sooner.
    """
    gaps = np.diff(div_edges)
    delay = np.full(div_edges.size, ref_period / 4)
    delay[:-1] = np.minimum(delay[:-1], gaps / 2)
    when = div_edges + delay
    when = when[when <= t_last]
    ratio = np.zeros(when.size, dtype=np.int64)
    for bit in range(4):
        level = np.interp(when, waves["time"], waves[f"d{bit}"])
        ratio += (level > vdd / 2).astype(np.int64) << bit
    return ratio


def divider_latency(ratios, counted, join):
    """Cycles between reading a D and the divider cycle that counts it.

    The ratio read after edge j sets the cycle from edge j + latency to
    j + latency + 1. A divider that registers D at its own output edge has a
    latency of 1. The latency of 0 to 2 with the fewest disagreeing cycles is
    returned with that count.
    """
    best = None
    for latency in range(MAX_LATENCY + 1):
        stop = min(ratios.size, counted.size - latency)
        if stop <= join:
            continue
        misses = int(np.count_nonzero(counted[join + latency:stop + latency] != ratios[join:stop]))
        if best is None or misses < best[1]:
            best = (latency, misses)
    if best is None:
        raise InputError("too few divider cycles to check the ratios")
    return best


def join_misses(difference):
    """Cycles whose ratio differs from the model, less the moves and returns of the phase probe.

    A move is a difference of +1 or -1 whose next difference, at most PROBE_RETURN cycles later, is
    the opposite one. Until lock the probe makes one pair a lock window, so longer lists of differences
    are counted whole.
    """
    different = np.flatnonzero(difference)
    if different.size > JOIN_LIMIT + 2 * (difference.size // 32 + 1):
        return int(different.size)
    misses = different.size
    index = 0
    while index + 1 < different.size:
        here, there = different[index], different[index + 1]
        if abs(difference[here]) == 1 and difference[there] == -difference[here] and there - here <= PROBE_RETURN:
            misses -= 2
            index += 2
        else:
            index += 1
    return int(misses)


def align_to_model(offsets, frac, frac_en, first_usable):
    """Find where the measured ratio offsets join the model sequence.

    Returns (start, model_start): measured cycle start is model cycle
    model_start, and every later cycle follows. A negative model_start -z
    means that z zeros from the modulator's pipeline come before model cycle
    0. Only joins at or before cycle first_usable are tried, and the one with
    the fewest mismatches (join_misses) wins, then the one with the fewest
    differences of any kind, the earliest join breaking ties.
    """
    count = offsets.size
    model = hkmash.sequence(frac, count + MODEL_SKIP, bool(frac_en))
    best = None
    for start in range(0, first_usable + 1):
        for model_start in range(-LEAD_ZEROS, MODEL_SKIP + 1):
            if start and model_start > 0:
                continue
            length = count - start
            reference = np.concatenate((np.zeros(max(0, -model_start), dtype=model.dtype),
                                        model[max(0, model_start):]))[:length]
            # a probe's move and return is forgiven, but a join that needs none is preferred, because in a
            # short run a wrong join can differ from the ratios by one such pair
            difference = offsets[start:] - reference
            misses = join_misses(difference)
            key = (misses, int(np.count_nonzero(difference)), start, abs(model_start))
            if best is None or key < best[:4]:
                best = (*key, model_start)
    if best is None or best[0] > JOIN_LIMIT:
        misses = "no" if best is None else best[0]
        raise InputError(f"divider ratios do not follow the modulator model ({misses} mismatches at the best join)")
    return best[2], best[4]


def measure(parameters, waves):
    return measure_with_response(parameters, waves)[0]


def measure_with_response(parameters, waves, span=SPAN):
    """The figures over the last span of the run, and the corrected detector error at each reference
    edge after the step."""
    vdd = parameters["vdd"]
    ref_period = 1 / parameters["f_ref"]
    frac_en = parameters["frac_en"]
    frac = parameters["frac"] if frac_en else 0
    n_int = parameters["n_int"]
    t_end = parameters["t_end"]
    time = waves["time"]
    t_last = time[-1]
    start = t_end - span

    if t_last < t_end - END_TOLERANCE:
        raise InputError(f"run ends at {t_last:.6g} s, before t_end = {t_end:.6g} s")
    if time[0] > start:
        raise InputError("data starts inside the measured window")

    ref_edges = rising_edges(time, waves["ref"], vdd)
    div_edges = rising_edges(time, waves["div"], vdd)
    vco_edges = rising_edges(time, waves["fvco"], vdd)

    # vco frequency over the measured window
    span_vco = vco_edges[(vco_edges >= start) & (vco_edges <= t_end)]
    if span_vco.size < 2:
        raise InputError("fewer than two fvco edges in the measured window")
    f_vco = (span_vco.size - 1) / (span_vco[-1] - span_vco[0])
    vco_period = 1 / f_vco
    target = (n_int + frac / hkmash.MODULUS) * parameters["f_ref"]

    phase, _ = modulator_phase(parameters, waves, div_edges, vco_edges, start)
    correction = phase * vco_period

    # detector samples in the measured window, paired by index from the first
    # one so that a slipping loop accumulates its error instead of wrapping
    usable = (ref_edges >= start) & (ref_edges <= t_last - ref_period / 2)
    span_ref = ref_edges[usable]
    if span_ref.size < WINDOW:
        raise InputError("fewer than 8 reference edges in the measured window")
    first = int(np.argmin(np.abs(div_edges - span_ref[0]))) if div_edges.size else 0
    paired = first + np.arange(span_ref.size)
    present = paired < div_edges.size
    div_times = np.where(present, div_edges[np.minimum(paired, div_edges.size - 1)], t_last)
    raw = div_times - span_ref
    fix = np.where(present, correction[np.minimum(paired, div_edges.size - 1)], 0.0)
    if np.any(np.isnan(fix)):
        raise InputError("modulator phase unknown inside the measured window")
    corrected = raw - fix

    figures = {}
    figures["phase_error_ps"] = np.abs(sliding_mean(corrected, WINDOW)).max() * 1e12
    figures["phase_error_raw_ps"] = np.abs(sliding_mean(raw, WINDOW)).max() * 1e12
    figures["freq_error_ppm"] = abs(f_vco / target - 1) * 1e6

    power = window_average(time, waves["power"], start, t_end)
    if power <= 0:
        raise InputError(f"mean power {power:.4g} W is not positive")
    figures["power_mw"] = power * 1e3

    if "locked" in waves:
        high = waves["locked"] > vdd / 2
        rose = np.flatnonzero(high)
        figures["lock_detect"] = int(rose.size > 0 and bool(np.all(high[rose[0]:])))

    after, response = step_response(parameters, ref_edges, div_edges, correction, t_last)
    figures["settle_us"] = settle_time(parameters, after, response) * 1e6
    figures["wrong_counts"] = wrong_counts(parameters, waves, div_edges[min(2, div_edges.size - 1)])
    return figures, (after - parameters["t_step"], response)


def step_response(parameters, ref_edges, div_edges, correction, t_last):
    """Reference edges after the step and the corrected detector error at each.

    Each reference edge is paired with its nearest divider edge here, because
    the loop may slip cycles while it settles.
    """
    ref_period = 1 / parameters["f_ref"]
    after = ref_edges[(ref_edges >= parameters["t_step"]) & (ref_edges <= t_last - ref_period / 2)]
    if after.size == 0 or div_edges.size == 0:
        return after, np.full(after.size, np.nan)
    index = nearest_edges(after, div_edges)
    return after, div_edges[index] - after - correction[index]


def nearest_edges(ref_edges, div_edges):
    """Index of the divider edge nearest each reference edge, the earlier one on a tie."""
    if div_edges.size < 2:
        return np.zeros(ref_edges.size, dtype=np.int64)
    index = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
    nearer = np.abs(div_edges[index - 1] - ref_edges) <= np.abs(div_edges[index] - ref_edges)
    return np.where(nearer, index - 1, index)


def modulator_phase(parameters, waves, div_edges, vco_edges, window_start):
    """The modulator's own divider phase at each divider edge, in VCO periods less its long-run
    mean, and the count of divider cycles from the join on whose fvco count disagrees with the d bits.

    The d bits must follow the modulator model from some divider edge before window_start on.
    """
    vdd = parameters["vdd"]
    frac_en = parameters["frac_en"]
    frac = parameters["frac"] if frac_en else 0
    n_int = parameters["n_int"]
    t_last = waves["time"][-1]

    # divider ratios and their cross-check against the vco count
    ratios = ratio_sequence(waves, div_edges, vdd, 1 / parameters["f_ref"], t_last)
    if ratios.size == 0:
        raise InputError("no divider edges")
    before_span = np.flatnonzero(div_edges[:ratios.size] <= window_start)
    if before_span.size == 0:
        raise InputError("no divider edge before the measured window")
    join, model_start = align_to_model(ratios - n_int, frac, frac_en, int(before_span[-1]))

    counted = np.diff(np.searchsorted(vco_edges, div_edges, side="right"))
    latency, mismatches = divider_latency(ratios, counted, join)

    # modulator phase at each divider edge, in vco periods
    opening = join + latency
    if model_start >= 0:
        start_phase = hkmash.divider_phase(hkmash.sequence(frac, model_start, bool(frac_en)), frac)[-1]
    else:
        # each leading zero leaves the divider F/127 behind before model cycle 0
        start_phase = -model_start * frac / hkmash.MODULUS
    scaled = np.cumsum(hkmash.MODULUS * (ratios[join:] - n_int) - frac)
    phase = np.full(div_edges.size, np.nan)
    if opening < div_edges.size:
        phase[opening] = start_phase
        known = min(div_edges.size - opening - 1, scaled.size)
        phase[opening + 1:opening + 1 + known] = start_phase + scaled[:known] / hkmash.MODULUS
    mean_phase = hkmash.phase_mean(frac, bool(frac_en)) if frac else 0.0
    return phase - mean_phase, mismatches


# model comparison

CYCLE_COLUMNS = ("cycle", "error_s", "frequency_hz", "y")
VALUES_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*((?:{NUMBER}\s+)+{NUMBER})\s*$")
CYCLE_SCALARS = ("frac", "divider_start", "y_before", "step_s", "frequency_error")


def cycle_frequency(vco_edges, times):
    """Mean fvco frequency between each pair of successive times, from the edge count
    interpolated between edges."""
    if vco_edges.size < 2 or times[0] < vco_edges[0] or times[-1] > vco_edges[-1]:
        raise InputError("the fvco edges do not cover the cycles")
    count = np.interp(times, vco_edges, np.arange(vco_edges.size, dtype=float))
    return np.diff(count) / np.diff(times)


def model_cycles(parameters, waves, release, after, errors):
    """The per-cycle record that the model is compared with, from the reference edges after
    the step (after) and the corrected error at each (errors).

    Each row holds a reference edge's corrected error, the oscillator's mean frequency
    deviation from the target up to the next edge, and the ratio offset y of the divider
    cycle that ends at the divider edge paired with it. The record also carries the
    modulator's divider phase (VCO periods less its long-run mean) before the first row and
    the y before it, so that the model can run the same sequence from the same phase.
    """
    vdd = parameters["vdd"]
    frac = parameters["frac"] if parameters["frac_en"] else 0
    target = (parameters["n_int"] + frac / hkmash.MODULUS) * parameters["f_ref"]
    time = waves["time"]
    divider = rising_edges(time, waves["div"], vdd)
    vco = rising_edges(time, waves["fvco"], vdd)
    if after.size < 3 or after.size != errors.size:
        raise InputError("too few reference edges after the step")
    phase, _ = modulator_phase(parameters, waves, divider, vco, release)

    index = nearest_edges(after, divider)
    if np.any(np.diff(index) != 1) or index[0] < 2:
        raise InputError("the divider edges paired with the reference edges are not successive")
    known = phase[index[0] - 2:index[-1] + 1]
    if np.any(np.isnan(known)):
        raise InputError("the modulator phase is unknown over the compared cycles")
    steps = np.diff(known) + frac / hkmash.MODULUS
    y = np.round(steps).astype(np.int64)
    if np.any(np.abs(steps - y) > 1e-6):
        raise InputError("the modulator phase does not step by whole ratios")

    frequency = cycle_frequency(vco, after) - target
    rows = np.arange(after.size - 1)
    return {"frac": frac, "divider_start": float(known[1]), "y_before": int(y[0]),
            "error_s": np.asarray(errors[:-1], dtype=float), "frequency_hz": frequency,
            "y": y[1:-1], "cycle": rows}


def agreement(model_error, model_frequency, errors, frequency):
    """Largest difference of the model from the run, the corrected error and the frequency
    deviation each in % of the run's own peak of it."""
    shares = []
    for model, run in ((model_error, errors), (model_frequency, frequency)):
        model = np.asarray(model, dtype=float)
        run = np.asarray(run, dtype=float)
        if model.shape != run.shape or run.size == 0:
            raise InputError("the model and the run cover different cycles")
        peak = float(np.max(np.abs(run)))
        if not peak > 0 or not np.all(np.isfinite(model)):
            raise InputError("no response to compare with")
        shares.append(100 * float(np.max(np.abs(model - run))) / peak)
    return tuple(shares)


def write_cycles(path, record, loop_fields, comments=()):
    """The record of model_cycles and the model loop's parameters as a text file that
    read_cycles takes back."""
    lines = [f"# {line}" for line in comments]
    for name, value in list(loop_fields.items()) + [(name, record[name]) for name in CYCLE_SCALARS
                                                    if name in record]:
        if value is not None:
            lines.append(f"{name} = {number_text(value)}")
    lines.append(" ".join(CYCLE_COLUMNS))
    for k in range(record["cycle"].size):
        lines.append(f"{int(record['cycle'][k])} {number_text(record['error_s'][k])} "
                     f"{number_text(record['frequency_hz'][k])} {int(record['y'][k])}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def number_text(value):
    """A number, or numbers apart by spaces, written so that they read back exactly."""
    if isinstance(value, (tuple, list)):
        return " ".join(number_text(item) for item in value)
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return repr(float(value))


def read_cycles(path):
    """Scalars (a dict of name = number lines, a tuple where a line holds several numbers) and the
    columns of a file from write_cycles."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    scalars = {}
    rows = []
    header = False
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        if not header:
            match = PARAMETER_LINE.match(line)
            if match:
                scalars[match.group(1)] = float(match.group(2))
                continue
            match = VALUES_LINE.match(line)
            if match:
                scalars[match.group(1)] = tuple(float(word) for word in match.group(2).split())
                continue
            if line.split() != list(CYCLE_COLUMNS):
                raise InputError(f"{path}:{number}: not a 'name = number' line or the column names")
            header = True
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(CYCLE_COLUMNS) or not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: not {len(CYCLE_COLUMNS)} numbers")
        rows.append(values)
    missing = [name for name in CYCLE_SCALARS if name not in scalars]
    if not header or len(rows) < 2 or missing:
        raise InputError(f"{path}: no cycles or missing {', '.join(missing) or 'rows'}")
    table = np.array(rows)
    if np.any(table[:, 0] != np.arange(len(rows))):
        raise InputError(f"{path}: cycles are not numbered 0, 1, 2 and so on")
    columns = {name: table[:, index] for index, name in enumerate(CYCLE_COLUMNS)}
    columns["y"] = columns["y"].astype(np.int64)
    return scalars, columns


def wrong_counts(parameters, waves, start):
    """Divider cycles starting at or after start whose fvco edge count differs from the ratio that
    the d bits set, at the divider's latency (the one of 0 to MAX_LATENCY with the fewest)."""
    vdd = parameters["vdd"]
    time = waves["time"]
    div_edges = rising_edges(time, waves["div"], vdd)
    vco_edges = rising_edges(time, waves["fvco"], vdd)
    ratios = ratio_sequence(waves, div_edges, vdd, 1 / parameters["f_ref"], time[-1])
    counted = np.diff(np.searchsorted(vco_edges, div_edges, side="right"))
    first = int(np.searchsorted(div_edges, start))
    if ratios.size - first < MAX_LATENCY + 2:
        raise InputError("too few divider cycles to check the counts")
    return divider_latency(ratios, counted, first)[1]


def net_charge(time, current, start, stop):
    """Charge (C) of a current over start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise InputError(f"charge window {start:.6g} to {stop:.6g} s lies outside the run")
    return window_average(time, current, start, stop) * (stop - start)


def mean_frequency(vco_edges, start, stop):
    """Mean fvco frequency over the whole periods between start and stop."""
    inside = vco_edges[(vco_edges >= start) & (vco_edges <= stop)]
    if inside.size < 3:
        raise InputError(f"fewer than three fvco edges from {start:.6g} to {stop:.6g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def fitted_frequency(vco_edges, start, stop):
    """fvco frequency from a straight-line fit of the edge times between start and stop.

    A fit over many edges averages out the crossing error that a coarse time step leaves on each
    edge, which limits a two-edge reading over a few cycles to several hundred ppm.
    """
    inside = vco_edges[(vco_edges >= start) & (vco_edges <= stop)]
    if inside.size < 8:
        raise InputError(f"fewer than eight fvco edges from {start:.6g} to {stop:.6g} s")
    slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return 1 / slope


def pump_offset(time, current, reference, divider):
    """Charge gain (A) and balance point (s) of a pump, from a straight-line fit of its charge in
    each reference cycle against that cycle's raw detector error.

    The balance point is the detector error at which the pump's net charge is zero, positive
    when the divider must lag. Each cycle's charge is taken over half a period either side of
    its reference edge, and its error is the nearest divider edge less the reference edge.
    """
    if reference.size < 2 or divider.size == 0:
        raise InputError("too few detector edges for the pump's balance point")
    half = float(np.median(np.diff(reference))) / 2
    inside = reference[(reference - half >= time[0]) & (reference + half <= time[-1])]
    if inside.size < 8:
        raise InputError("fewer than eight whole reference cycles for the pump's balance point")
    nearest = divider[np.clip(np.searchsorted(divider, inside), 1, divider.size - 1)]
    earlier = divider[np.clip(np.searchsorted(divider, inside) - 1, 0, divider.size - 1)]
    meets = np.where(np.abs(earlier - inside) <= np.abs(nearest - inside), earlier, nearest)
    errors = meets - inside
    charges = np.array([net_charge(time, current, edge - half, edge + half) for edge in inside])
    if np.ptp(errors) <= 0:
        raise InputError("the detector error does not vary, so the pump's gain is unknown")
    gain, charge_at_zero = np.polyfit(errors, charges, 1)
    if gain <= 0:
        raise InputError(f"the pump's charge falls as the divider lags (gain {gain:.3g} A)")
    return float(gain), float(-charge_at_zero / gain)


def wrong_signs(start_error, *checks):
    """Of the checks (each pump's net charge, the oscillator's frequency change), the number whose sign
    does not reduce the starting detector error. A late divider (positive error) needs UP charge from
    every pump and a faster oscillator; a zero never counts as a correction."""
    values = (start_error, *checks)
    if not checks or start_error == 0 or not all(math.isfinite(value) for value in values):
        raise InputError("the starting error and every check must be finite, and the error not 0")
    direction = math.copysign(1.0, start_error)
    return sum(1 for value in checks if value * direction <= 0)


def settle_time(parameters, after, corrected):
    """Time after the step when the 8-cycle corrected error last exceeded 200 ps."""
    t_step = parameters["t_step"]
    if after.size < WINDOW:
        return 0.0
    averages = sliding_mean(corrected, WINDOW)
    window_end = after[WINDOW - 1:]
    valid = ~np.isnan(averages)
    over = np.flatnonzero(valid & (np.abs(np.nan_to_num(averages)) > SETTLE_LIMIT))
    if over.size == 0:
        return 0.0
    return window_end[over[-1]] - t_step


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loopmeas: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        parameters = read_parameters(os.path.join(folder, "loop.par"))
        waves = read_waveforms(os.path.join(folder, "loop.dat"))
        figures = measure(parameters, waves)
    except InputError as error:
        print(f"loopmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"loopmeas: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def release_alignment(parameters, waves, release_edge, step, held_span):
    """Shift of the reference edge at release_edge that puts it step ahead of the divider edge that it
    meets, less the modulator's own divider phase, from a run that ends just after release_edge.

    Returns the shift and the corrected divider edge.
    """
    vdd = parameters["vdd"]
    period = 1 / parameters["f_ref"]
    divider = rising_edges(waves["time"], waves["div"], vdd)
    vco = rising_edges(waves["time"], waves["fvco"], vdd)
    held = vco[(vco > release_edge - held_span) & (vco < release_edge)]
    if held.size < 10 or divider.size == 0:
        raise InputError("too few edges before the release")
    frequency = (held.size - 1) / (held[-1] - held[0])

    phase, _ = modulator_phase(parameters, waves, divider, vco, release_edge - period / 2)
    index = int(np.abs(divider - release_edge).argmin())
    if math.isnan(phase[index]):
        raise InputError("the modulator phase is unknown at the release")
    meet = divider[index] - phase[index] / frequency
    return meet - step - release_edge, meet


def lock_rise(time, locked, vdd):
    """When the lock flag last rose, or None if it is low at the end."""
    if locked[-1] <= vdd / 2:
        return None
    rises = rising_edges(time, locked, vdd)
    if rises.size == 0:
        return float(time[0])
    return float(rises[-1])
