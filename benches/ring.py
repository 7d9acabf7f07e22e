import csv
import os
import re
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import ringmeas, spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
START_DECK = os.path.join(ROOT, "benches", "ring_start.sp")
LANE_SAMPLER = os.path.join(ROOT, "build", "lane_sampler.spice")

FIRST_SLOW = 600e6
FIRST_FAST = 2.0e9
RAIL_FAST = 2.5e9
RETRIES = 2
TARGET = 700e6
CURVE_STEP = 0.05
KP_STEP = 0.25
GAIN_STEP = 0.05
KI_RATIO = 1.5

# two cycles after a control step the period is within about 0.02 % of its final value
WINDOW_CYCLES = 2

# start-up: a 200 ns ramp, then 100 ns within 1 % of the steady frequency
RAMP = 200e-9
START_RUN = 300e-9
START_TOLERANCE = 0.01

# drift: the typical start-up run is held for 2 us and read in 150-cycle windows
DRIFT_RUN = 2e-6
DRIFT_FROM = 0.5e-6
DRIFT_CYCLES = 150


def log(message):
    print(f"ring: {message}", file=sys.stderr)


def sweep_band(band, points, folder, slow, fast, **options):
    # a band slower than expected leaves too few cycles in its windows, so widen them and rerun
    for attempt in range(RETRIES + 1):
        try:
            return ringmeas.measure(band, points, folder, slow=slow, fast=fast, **options)
        except ringmeas.TooFewCycles:
            if attempt == RETRIES:
                raise
            slow /= 2


def sweep_points(vdd):
    """vint at the top, middle and bottom of its control range, vprop at vdda/2."""
    middle = vdd / 2
    return [(vdd - ringmeas.CONTROL_MARGIN, middle), (middle, middle), (ringmeas.CONTROL_MARGIN, middle)]


def sweep_all(folder, points, **options):
    """Every band from the fastest down, each window sized from the band above; results and time-step bounds."""
    results = {}
    bounds = {}
    slow, fast = FIRST_SLOW, FIRST_FAST
    for band in range(15, -1, -1):
        measured = sweep_band(band, points, folder, slow, fast, window_cycles=WINDOW_CYCLES, **options)
        results[band] = measured
        bounds[band] = fast
        values = [point.frequency for point in measured]
        slow = 0.85 * min(values)
        fast = 1.1 * max(values)
    bands = [ringmeas.Band(band, min(p.frequency for p in measured) / 1e6, max(p.frequency for p in measured) / 1e6)
             for band, measured in results.items()]
    return results, bounds, bands


def lane_includes(netlist):
    """The lane samplers' netlist where the bench's own netlist lacks them, as in the drawn block's configuration."""
    with open(netlist) as handle:
        if re.search(r"^\s*\.subckt\s+lane_sampler\b", handle.read(), re.IGNORECASE | re.MULTILINE):
            return []
    if not os.path.isfile(LANE_SAMPLER):
        raise spice.SimulationError(f"no lane_sampler in {netlist} and no {LANE_SAMPLER} (make netlists)")
    return [LANE_SAMPLER]


def band_range(corner):
    """Coverage and the overlap over the wide span, for the drawn block's own configuration."""
    # these figures read only the ends of each band, so the middle point is left out
    top, _, bottom = sweep_points(corner.vdd)
    _, _, bands = sweep_all(str(corner.folder), [top, bottom], includes=lane_includes(corner.netlist))
    cover_low, cover_high = ringmeas.coverage(bands)
    print(f"cover_low_mhz = {cover_low:.1f}")
    print(f"cover_high_mhz = {cover_high:.1f}")
    print(f"wide_overlap_pct = {ringmeas.wide_overlap(bands):.2f}")


def start_deck(corner, band, tstop, fmax):
    with open(START_DECK) as handle:
        text = handle.read()
    values = {"vdd": corner.vdd, "tramp": RAMP, "tstop": tstop, "fmax": fmax}
    values.update({f"b{bit}": level for bit, level in enumerate(ringmeas.band_bits(band))})
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=[^\s]+", f"{name}={value:.6g}", text, count=1)
        if count != 1:
            raise spice.SimulationError(f"ring_start.sp has no parameter {name}")
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{rest}"


def start_up(corner, band, expected, tstop):
    """Run the ring from a supply ramp; the time it runs within tolerance of expected, and the waveform."""
    spice.run(corner.folder, "ring_start", start_deck(corner, band, tstop, expected),
              outputs=["ring_start.txt"])
    wave = spice.read_table(corner.folder / "ring_start.txt", ["v(ph0)"])
    if wave["time"][-1] < 0.999 * tstop:
        raise spice.SimulationError(f"ring_start stopped at {wave['time'][-1]:.4g} s")
    settled = ringmeas.settled_from(wave["time"], wave["v(ph0)"], corner.vdd / 2, expected, START_TOLERANCE)
    return settled, wave


def quick(corner):
    """Range ends, top and start-up from the two end bands only, for corners outside the sign-off set."""
    folder = str(corner.folder)
    vdd = corner.vdd
    fastest = sweep_band(15, [(vdd, vdd)] + sweep_points(vdd), folder, FIRST_SLOW, RAIL_FAST)
    slowest = sweep_band(0, sweep_points(vdd), folder,
                         0.25 * fastest[3].frequency, 0.5 * fastest[0].frequency)
    settled, _ = start_up(corner, 15, fastest[2].frequency, START_RUN)
    print(f"cover_low_mhz = {slowest[2].frequency / 1e6:.1f}")
    print(f"cover_high_mhz = {fastest[1].frequency / 1e6:.1f}")
    print(f"top_mhz = {fastest[0].frequency / 1e6:.1f}")
    print(f"started = {0 if settled is None else 1}")
    if settled is not None:
        print(f"start_ns = {settled * 1e9:.1f}")


def main():
    corner = spice.corner()
    if sys.argv[1:] == ["quick"]:
        quick(corner)
        return
    if sys.argv[1:] == ["range"]:
        band_range(corner)
        return
    if sys.argv[1:]:
        raise ValueError(f"unknown case {' '.join(sys.argv[1:])}")
    folder = str(corner.folder)
    vdd = corner.vdd
    middle = vdd / 2
    low = ringmeas.CONTROL_MARGIN
    high = vdd - ringmeas.CONTROL_MARGIN

    results, bounds, bands = sweep_all(folder, sweep_points(vdd))
    cover_low, cover_high = ringmeas.coverage(bands)
    overlap = ringmeas.overlap_min(bands)
    wide = ringmeas.wide_overlap(bands)

    # the band nearest 700 MHz at V_mid: its dense tuning curve at the typical corner, its gains elsewhere
    typical = corner.process == "tt"
    centre = {band: measured[1].frequency for band, measured in results.items()}
    band = ringmeas.nearest(centre, TARGET)
    swept = {point.vint: point.frequency for point in results[band]}
    # the sweep's own time step, since the curve reuses its three points
    options = {"slow": 0.85 * min(swept.values()), "fast": bounds[band], "window_cycles": WINDOW_CYCLES}
    if typical:
        # 50 mV up to just above the knee, 100 mV where the curve bends gently
        knee = middle + 0.1
        vint = ringmeas.grid(low, knee, CURVE_STEP) + ringmeas.grid(knee, high, 2 * CURVE_STEP)[1:]
        kp_vint = ringmeas.grid(low, high, KP_STEP)
        fresh = [value for value in vint if not any(abs(value - known) < 1e-6 for known in swept)]
        steps = [(value, middle + sign * GAIN_STEP) for value in kp_vint for sign in (1, -1)]
        measured = ringmeas.measure(band, [(value, middle) for value in fresh] + steps, folder,
                                    name=f"curve{band:02d}", **options)
        found = dict(zip(fresh, (point.frequency for point in measured)))
        for known, value in swept.items():
            found.update({point: value for point in vint if abs(point - known) < 1e-6})
        pairs = measured[len(fresh):]
        kp = [(pairs[2 * k].frequency - pairs[2 * k + 1].frequency) / (2 * GAIN_STEP) for k in range(len(kp_vint))]
        curve = ringmeas.curve_from(band, vint, [found[value] for value in vint], middle, kp_vint, kp)
        ki = [curve.ki(value) for value in curve.vint]
        kp = [curve.kp_at(value) for value in curve.vint]
        linear = ringmeas.widest_within(curve.vint, ki, KI_RATIO)
        lock = curve.lock(TARGET)
        k_integral, k_proportional = curve.ki(middle), curve.kp_at(middle)
        with open(os.path.join(folder, "ring_curve.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["band", "vint_v", "f_mhz", "ki_mhz_per_v", "kp_mhz_per_v"])
            for value, frequency, slope, gain in zip(curve.vint, curve.freq, ki, kp):
                writer.writerow([band, f"{value:.3f}", f"{frequency / 1e6:.3f}", f"{slope / 1e6:.1f}",
                                 f"{gain / 1e6:.1f}"])
    else:
        # the centre point is the sweep's own
        around = ringmeas.gain_points(middle, middle, GAIN_STEP)[1:]
        measured = ringmeas.measure(band, around, folder, name=f"gain{band:02d}", **options)
        _, k_integral, k_proportional = ringmeas.gains_from([results[band][1]] + measured, GAIN_STEP)

    # band table
    ordered = ringmeas.ordered(bands)
    next_overlap = {slow.code: 100.0 * (slow.high - fast.low) / (0.5 * (slow.high + fast.low))
                    for slow, fast in zip(ordered, ordered[1:])}
    with open(os.path.join(folder, "ring_table.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_vint_low_mhz", "f_vint_mid_mhz", "f_vint_high_mhz",
                         "width_pct", "overlap_next_pct", "ring8_power_mw"])
        for code in sorted(results):
            upper, centre_point, bottom = results[code]
            width = 100.0 * (upper.frequency - bottom.frequency) / centre_point.frequency
            writer.writerow([code, f"{bottom.frequency / 1e6:.1f}", f"{centre_point.frequency / 1e6:.1f}",
                             f"{upper.frequency / 1e6:.1f}", f"{width:.1f}",
                             f"{next_overlap[code]:.1f}" if code in next_overlap else "",
                             f"{centre_point.current * vdd * 1e3:.2f}"])

    # start-up from a supply ramp; at the typical corner the same run gives the drift
    expected = centre[band]
    settled, wave = start_up(corner, band, expected, DRIFT_RUN if typical else START_RUN)
    if typical:
        drift, first, last = ringmeas.drift_ppm(wave["time"], wave["v(ph0)"], vdd / 2, DRIFT_FROM, DRIFT_CYCLES)
        log(f"band {band} reads {first / 1e6:.4f} MHz after 0.5 us and {last / 1e6:.4f} MHz before 2 us")

    print(f"cover_low_mhz = {cover_low:.1f}")
    print(f"cover_high_mhz = {cover_high:.1f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"wide_overlap_pct = {wide:.2f}")
    print(f"curve_band = {band}")
    print(f"ki_mhz_per_v = {k_integral / 1e6:.1f}")
    print(f"kp_mhz_per_v = {k_proportional / 1e6:.1f}")
    if typical:
        print(f"ki_linear_low_v = {linear[0]:.3f}")
        print(f"ki_linear_high_v = {linear[1]:.3f}")
        if lock is not None:
            print(f"lock_700_v = {lock:.4f}")
    print(f"started = {0 if settled is None else 1}")
    if settled is not None:
        print(f"start_ns = {settled * 1e9:.1f}")
    if typical:
        print(f"drift_ppm = {drift:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice used {(used.ru_utime + used.ru_stime) / 60:.2f} CPU minutes")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
