import csv
import os
import re
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import ringmeas, spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
START_DECK = os.path.join(ROOT, "benches", "ring_start.sp")

FIRST_SLOW = 600e6
FIRST_FAST = 2.5e9
RETRIES = 2
TARGET = 700e6
CURVE_STEP = 0.05
KP_STEP = 0.25
GAIN_STEP = 0.05
KI_RATIO = 1.5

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


def sweep_band(band, points, folder, slow, fast):
    # a band slower than expected leaves too few cycles in its windows, so widen them and rerun
    for attempt in range(RETRIES + 1):
        try:
            return ringmeas.measure(band, points, folder, slow=slow, fast=fast)
        except ringmeas.TooFewCycles:
            if attempt == RETRIES:
                raise
            slow /= 2


def start_deck(corner, band, tstop, fmax):
    with open(START_DECK) as handle:
        text = handle.read()
    values = {"vdd": corner.vdd, "tramp": RAMP, "tstop": tstop, "fmax": fmax}
    values.update({f"b{bit}": level for bit, level in enumerate(ringmeas.band_bits(band))})
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=[^\s]+", f"{name}={value:.6g}", text, count=1)
        if count != 1:
            raise spice.SimulationError(f"ring_start.sp has no parameter {name}")
    text = text.replace(".include spice/ring8.spice", f".include {ringmeas.RING8}")
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{rest}"


def start_up(corner, band, expected, tstop):
    """Run the ring from a supply ramp; the time it runs within tolerance of expected, and the waveform."""
    spice.run(corner.folder, "ring_start", start_deck(corner, band, tstop, 1.1 * expected),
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
    middle = vdd / 2
    low = ringmeas.CONTROL_MARGIN
    high = vdd - ringmeas.CONTROL_MARGIN
    fastest = sweep_band(15, [(vdd, vdd), (high, middle), (middle, middle), (low, middle)], folder,
                         FIRST_SLOW, FIRST_FAST)
    slowest = sweep_band(0, [(high, middle), (middle, middle), (low, middle)], folder,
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
    if sys.argv[1:]:
        raise ValueError(f"unknown case {' '.join(sys.argv[1:])}")
    folder = str(corner.folder)
    vdd = corner.vdd
    middle = vdd / 2
    low = ringmeas.CONTROL_MARGIN
    high = vdd - ringmeas.CONTROL_MARGIN
    points = [(high, middle), (middle, middle), (low, middle)]

    # bands from the fastest down; band 15 first reads the top with both controls at the rail
    results = {}
    slow, fast = FIRST_SLOW, FIRST_FAST
    top = None
    for band in range(15, -1, -1):
        if band == 15:
            measured = sweep_band(band, [(vdd, vdd)] + points, folder, slow, fast)
            top, measured = measured[0], measured[1:]
        else:
            measured = sweep_band(band, points, folder, slow, fast)
        results[band] = measured
        values = [point.frequency for point in measured]
        slow = 0.85 * min(values)
        fast = 1.1 * max(values)

    bands = [ringmeas.Band(band, min(p.frequency for p in measured) / 1e6, max(p.frequency for p in measured) / 1e6)
             for band, measured in results.items()]
    cover_low, cover_high = ringmeas.coverage(bands)
    overlap = ringmeas.overlap_min(bands)

    # the band nearest 700 MHz at V_mid: its dense tuning curve at the typical corner, its gains elsewhere
    typical = corner.process == "tt"
    centre = {band: measured[1].frequency for band, measured in results.items()}
    band = ringmeas.nearest(centre, TARGET)
    ends = [point.frequency for point in results[band]]
    bounds = {"slow": 0.85 * min(ends), "fast": 1.15 * max(ends)}
    if typical:
        # 50 mV up to just above the knee, 100 mV where the curve bends gently
        knee = middle + 0.1
        vint = ringmeas.grid(low, knee, CURVE_STEP) + ringmeas.grid(knee, high, 2 * CURVE_STEP)[1:]
        curve = ringmeas.tuning_curve(band, vint, middle, folder, kp_vint=ringmeas.grid(low, high, KP_STEP),
                                      delta=GAIN_STEP, **bounds)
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
        _, k_integral, k_proportional = ringmeas.gains(band, middle, middle, folder, delta=GAIN_STEP, **bounds)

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
    print(f"top_mhz = {top.frequency / 1e6:.1f}")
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
