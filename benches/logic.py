import math
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, calibration, sequence  # noqa: E402
from model.loop import Loop, figures, inside_limits  # noqa: E402
from tools import edges, ringmeas, spice  # noqa: E402

F_REF = 100e6
BANDS = 16
CODES = 16
OPEN_RATIO = 4
TARGETS = (600e6, 700e6, 800e6)

# the detector's reset delay, from the block interface, not measured here
RESET_OVERLAP = 150e-12

MODELS = ["benches/logic/ring_model.sv", "benches/logic/pump_model.sv", "benches/logic/filter_model.sv",
          "benches/logic/divider_model.sv", "benches/logic/tb_logic.sv"]

# start-up and preset deck, in seconds: V_mid from the start, then V_lo, V_mid again and V_hi
RAMP = 1e-6
LO_START = 4e-6
MID_START = 7e-6
HI_START = 10e-6
PRESET_STOP = 13e-6
SETTLED = 0.05
READINESS_POINTS = 40

# pump sweep
SWEEP_STEP = 0.05

# ring points: vint at the control range's ends and the middle tap, and vprop raised by about the calibration's swing
PROP_SWING = 0.25
RING_SLOW_MARGIN = 0.9
RING_FAST_MARGIN = 1.05

# Five-cycle windows at 0.9 of the predicted band bottom read 4 to 7 whole cycles a point at tt. Windows of
# eight cycles gave the same band 11 curve to 30 ppm.
RING_WINDOW_CYCLES = 5

# the case of review R2: R_P at the top of its spread with the MIM capacitors high
SPREAD_RP = 1.22
SPREAD_MIM = 1.12

# the other cases
SHORT_FRACTION = 0.01
SLIGHT_FRACTION = 0.003
SHORT_FRAC_WORD = 37
MODULUS = 127
COMPLIANCE_CODE = 14
COMPLIANCE_RATIO = 0.95
CODE_TOLERANCE = 1 + 1e-6
BIAS_FULL = 2e-6
WATCHDOG_MARGIN = 4

# register word cases of the testbench, each 1 when it passes
WORD_CASES = ("case_word_ip_zero", "case_word_nint_above", "case_word_frac_above", "case_word_busy_ctrl",
              "case_word_busy_nint", "case_word_busy_frac", "case_word_busy_band", "case_word_busy_ip",
              "case_word_stop", "case_word_restart")

# the logic's own constants that the cases need, besides the sequencer's counts
CONSTANTS = {**sequence.COUNTS, "ref_timeout": ("lockdet.sv", "REF_TIMEOUT")}

# run lengths: the sequencer's longest start, and lock within a multiple of the lock detector's windows
SEARCH_MARGIN = 2
RUN_LIMIT = 1e-3
LOCK_LIMIT_WINDOWS = 30
SHORT_LIMIT_WINDOWS = 24


class BenchError(RuntimeError):
    pass


# measurements on waveforms

def settling_time(time, wave, tolerance=SETTLED):
    """Last time at which wave lies outside tolerance of its final value; an output that ends near zero never settles."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(time) < 3 or time.shape != wave.shape:
        raise BenchError("waveform too short to settle")
    final = wave[-1]
    if abs(final) <= 1e-3 * np.max(np.abs(wave)) or final == 0:
        raise BenchError("output ends near zero")
    outside = np.abs(wave - final) > tolerance * abs(final)
    if not outside.any():
        return float(time[0])
    return float(time[np.flatnonzero(outside)[-1]])


def step_time_constant(time, wave, start, before, after):
    """Time from start to the 63.2 % point of a step of wave from before to after."""
    level = before + (1 - math.exp(-1)) * (after - before)
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    late = time >= start
    crossings = edges.edges(time[late], wave[late], level, rising=after > before)
    if len(crossings) == 0:
        raise BenchError("the preset step never reaches 63 % of its swing")
    return float(crossings[0] - start)


def readiness(time, wave, stop, points=READINESS_POINTS):
    """wave over its final value, sampled evenly from 0 to stop."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    final = wave[-1]
    if final == 0:
        raise BenchError("readiness of an output that ends at zero")
    grid = np.linspace(0, stop, points)
    return grid, np.clip(np.interp(grid, time, wave) / final, 0.0, 1.0)


# ring model, as the SystemVerilog ring evaluates it

@dataclass
class BandCurve:
    vint: tuple
    freq: tuple
    kp: float


def curve_coefficients(vint, freq):
    """Quadratic through three points (a, b, c of f = a + b u + c u^2 with u = vint - vint[1])."""
    if len(vint) != 3 or len(freq) != 3:
        raise BenchError("a band curve takes three points")
    x0, x1, x2 = (float(v) for v in vint)
    f0, f1, f2 = (float(v) for v in freq)
    if not x0 < x1 < x2:
        raise BenchError("band curve points out of order")
    if not f0 < f1 < f2:
        raise BenchError("ring frequency does not rise with vint")
    h0, h2 = x0 - x1, x2 - x1
    c = ((f2 - f1) / h2 - (f0 - f1) / h0) / (h2 - h0)
    b = (f2 - f1) / h2 - c * h2
    if b + 2 * c * h0 <= 0 or b + 2 * c * h2 <= 0:
        raise BenchError("band curve is not monotonic over its points")
    return f1, b, c


def ring_frequency(curve, vint, vprop, vprop_rest, scale=1.0):
    """Frequency (Hz) of one band, quadratic between the end points and straight beyond them."""
    a, b, c = curve_coefficients(curve.vint, curve.freq)
    centre = curve.vint[1]
    low, high = curve.vint[0] - centre, curve.vint[2] - centre
    u = min(max(vint - centre, low), high)
    value = a + b * u + c * u * u
    slope = b + 2 * c * u
    value += slope * (vint - centre - u)
    value += curve.kp * (vprop - vprop_rest)
    return scale * max(value, 0.0)


def expected_count(frequency, window, ratio=OPEN_RATIO, f_ref=F_REF):
    """Divided edges that a monitor window of window reference cycles holds on average."""
    if window <= 0 or ratio <= 0:
        raise BenchError("window and ratio must be positive")
    return frequency * window / (ratio * f_ref)


# block runs

@dataclass
class Parameters:
    vdd: float
    v_lo: float = 0.0
    v_mid: float = 0.0
    v_hi: float = 0.0
    v_ref: float = 0.0
    preset_tau: float = 0.0
    bias_start: float = 0.0
    ready_time: list = field(default_factory=list)
    ready_pump: list = field(default_factory=list)
    ready_ref: list = field(default_factory=list)
    sweep: list = field(default_factory=list)
    middle_index: int = 0
    cp_up: dict = field(default_factory=dict)
    cp_dn: dict = field(default_factory=dict)
    ci_up: list = field(default_factory=list)
    ci_dn: list = field(default_factory=list)
    ci_up_mid: float = 0.0
    ci_dn_mid: float = 0.0
    lpf: dict = field(default_factory=dict)
    curves: dict = field(default_factory=dict)


def startup_deck(corner):
    lines = [
        corner.preamble("logic bench: bias start-up and filter presets"),
        f"vsupply supply 0 pwl(0 0 {RAMP:g} {corner.vdd:g})",
        "rsupply supply vdda 10",
        "xbias vdda 0 ib_cpi ib_cpp ib_lpf bias",
        "* pump-side diode loads, read across 1 kohm as the bias bench does",
        "rcpi vdda scpi 1k",
        "xlcpi ib_cpi ib_cpi scpi scpi sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2",
        "rcpp vdda scpp 1k",
        "xlcpp ib_cpp ib_cpp scpp scpp sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2",
        "xlpf vdda 0 ib_lpf vint vpf vprop pre_lo pre_mid pre_hi lpf",
        _window("pre_mid", [(0, LO_START), (MID_START, HI_START)], corner.vdd),
        _window("pre_lo", [(LO_START, MID_START)], corner.vdd),
        _window("pre_hi", [(HI_START, PRESET_STOP)], corner.vdd),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.5n {PRESET_STOP:g} 0 1n",
        "let i_cpp = (v(vdda) - v(scpp)) / 1k",
        "let i_cpi = (v(vdda) - v(scpi)) / 1k",
        "wrdata logic_startup.txt v(vint) v(vprop) i_cpp i_cpi",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _window(name, spans, vdd, edge=1e-9):
    words = ["0 0"] if spans[0][0] > 0 else [f"0 {vdd:g}"]
    for start, stop in spans:
        if start > 0:
            words += [f"{start:g} 0", f"{start + edge:g} {vdd:g}"]
        words += [f"{stop:g} {vdd:g}", f"{stop + edge:g} 0"]
    return f"v{name} {name} 0 pwl({' '.join(words)})"


def measure_startup(corner, params):
    spice.run(corner.folder, "logic_startup", startup_deck(corner), outputs=["logic_startup.txt"])
    table = spice.read_table(corner.folder / "logic_startup.txt", ["v(vint)", "v(vprop)", "i_cpp", "i_cpi"])
    time = table["time"]

    def at(moment):
        return float(np.interp(moment - 20e-9, time, table["v(vint)"]))

    params.v_mid = at(LO_START)
    params.v_lo = at(MID_START)
    params.v_hi = at(PRESET_STOP)
    if not 0 < params.v_lo < params.v_mid < params.v_hi < corner.vdd:
        raise BenchError(f"preset taps out of order: {params.v_lo:.3f}, {params.v_mid:.3f}, {params.v_hi:.3f} V")
    params.preset_tau = step_time_constant(time, table["v(vint)"], MID_START, params.v_lo, at(HI_START))

    # the bias and the reference of R_P, until the first preset change
    early = time <= LO_START
    ramp_time, current, reference = time[early], table["i_cpp"][early], table["v(vprop)"][early]
    if current[-1] < 1e-6:
        raise BenchError(f"bias gives {current[-1] * 1e6:.2f} uA: it did not start")
    params.v_ref = float(reference[-1])
    params.bias_start = max(settling_time(ramp_time, current), settling_time(ramp_time, table["i_cpi"][early]),
                            settling_time(ramp_time, reference))
    grid, pump_ready = readiness(ramp_time, current, LO_START)
    _, reference_ready = readiness(ramp_time, reference, LO_START)
    params.ready_time = list(grid)
    params.ready_pump = list(pump_ready)
    params.ready_ref = list(reference_ready)


def pump_deck(corner):
    vdd = corner.vdd
    points = int(round(vdd / SWEEP_STEP))
    lines = [
        corner.preamble("logic bench: pump currents against code and output voltage"),
        f"vdda vdda 0 {vdd:g}",
        "xbias vdda 0 ib_cpi ib_cpp ib_lpf bias",
        "vlpf ib_lpf vdda 0",
        f"vup up 0 {vdd:g}",
        "vupb upb 0 0",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd:g}",
    ]
    lines += [f"vip{bit} ip{bit} 0 0" for bit in range(4)]
    lines += [
        f"vsweep sweep 0 {vdd / 2:g}",
        "vmeasp sweep outp 0",
        "vmeasi sweep outi 0",
        "xcpi vdda 0 up upb dn dnb ib_cpi outi cp_i",
        "xcpp vdda 0 up upb dn dnb ib_cpp ip0 ip1 ip2 ip3 outp cp_p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in range(CODES):
        for bit in range(4):
            lines.append(f"alter vip{bit} dc={vdd if code >> bit & 1 else 0:g}")
        for direction, levels in (("up", (vdd, 0, 0, vdd)), ("dn", (0, vdd, vdd, 0))):
            for source, level in zip(("vup", "vupb", "vdn", "vdnb"), levels):
                lines.append(f"alter {source} dc={level:g}")
            lines.append(f"dc vsweep 0 {vdd:g} {vdd / points:.6g}")
            lines.append("let p_current = i(vmeasp)")
            lines.append("let i_current = i(vmeasi)")
            lines.append(f"wrdata logic_pump_{direction}_{code:02d}.txt p_current i_current")
            lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_pumps(corner, params):
    outputs = [f"logic_pump_{direction}_{code:02d}.txt" for code in range(CODES) for direction in ("up", "dn")]
    spice.run(corner.folder, "logic_pumps", pump_deck(corner), outputs=outputs)
    for code in range(CODES):
        for direction in ("up", "dn"):
            table = spice.read_table(corner.folder / f"logic_pump_{direction}_{code:02d}.txt",
                                     ["p_current", "i_current"])
            grid = table["v-sweep"] if "v-sweep" in table else table["time"]
            # the sense source reads the current into the output, which an UP pump sources and a DN pump sinks
            sign = -1.0 if direction == "up" else 1.0
            proportional = sign * table["p_current"]
            integral = sign * table["i_current"]
            if not params.sweep:
                params.sweep = list(grid)
                params.middle_index = int(np.argmin(np.abs(grid - params.v_mid)))
            elif len(grid) != len(params.sweep):
                raise BenchError("pump sweeps differ in length")
            (params.cp_up if direction == "up" else params.cp_dn)[code] = list(proportional)
            if code == 0:
                if direction == "up":
                    params.ci_up = list(integral)
                else:
                    params.ci_dn = list(integral)
    middle = params.middle_index
    params.ci_up_mid = params.ci_up[middle]
    params.ci_dn_mid = params.ci_dn[middle]
    for name, value in (("cp_i up", params.ci_up_mid), ("cp_i down", params.ci_dn_mid),
                        ("cp_p up at code 5", params.cp_up[5][middle]),
                        ("cp_p down at code 5", params.cp_dn[5][middle])):
        if not value > 0.2e-6:
            raise BenchError(f"{name} gives {value * 1e6:.3f} uA at the middle tap")


def ring_points(params):
    low, high = ringmeas.CONTROL_MARGIN, params.vdd - ringmeas.CONTROL_MARGIN
    return [(low, params.v_ref), (params.v_mid, params.v_ref), (high, params.v_ref),
            (params.v_mid, params.v_ref + PROP_SWING)]


def curve_from(points):
    """Band curve from the four ring_points results."""
    if len(points) != 4:
        raise BenchError("a band takes four ring points")
    vint = tuple(point.vint for point in points[:3])
    freq = tuple(point.frequency for point in points[:3])
    kp = (points[3].frequency - points[1].frequency) / (points[3].vprop - points[1].vprop)
    if not kp > 0:
        raise BenchError(f"K_P reads {kp / 1e6:.1f} MHz/V")
    curve = BandCurve(vint, freq, kp)
    curve_coefficients(curve.vint, curve.freq)
    return curve


def measure_ring(corner, params, bands=range(BANDS)):
    """Every band from the slowest up. Each run's windows and time step are set from the band below and the
    step between the two bands below, and a run whose windows prove too short is repeated with longer ones."""
    points = ring_points(params)
    slow, fast = 250e6, 500e6
    growth = 1.1
    previous = None
    for band in bands:
        for attempt in range(3):
            try:
                measured = ringmeas.measure(band, points, str(corner.folder), header=str(corner.header),
                                            netlist=str(corner.netlist), vdd=corner.vdd, slow=slow, fast=fast,
                                            name=f"logic_ring_b{band:02d}", window_cycles=RING_WINDOW_CYCLES)
                break
            except ringmeas.TooFewCycles:
                if attempt == 2:
                    raise
                slow /= 1.5
        curve = curve_from(measured)
        params.curves[band] = curve
        top = max(point.frequency for point in measured)
        bottom = min(point.frequency for point in measured)
        if previous is not None:
            growth = min(max(top / previous, 1.02), 1.4)
        previous = top
        slow = RING_SLOW_MARGIN * growth * bottom
        fast = RING_FAST_MARGIN * growth * top


# parameters of the SystemVerilog models

def _real(value):
    if not math.isfinite(value):
        raise BenchError(f"model parameter {value} is not finite")
    return f"{value:.9e}"


def parameter_task(params, rings=("ring", "probe_ring")):
    """A SystemVerilog task that loads every model's parameters, generated from this run's block results."""
    lines = ["// generated by benches/logic.py from this run's block simulations; do not edit",
             "task automatic load_parameters();"]
    for ring in rings:
        lines.append(f"    {ring}.centre = {_real(params.v_mid)};")
        lines.append(f"    {ring}.vprop_rest = {_real(params.v_ref)};")
        for band, curve in sorted(params.curves.items()):
            a, b, c = curve_coefficients(curve.vint, curve.freq)
            if abs(curve.vint[1] - params.v_mid) > 1e-9:
                raise BenchError("band curves are not centred on the middle tap")
            lines.append(f"    {ring}.reach_low = {_real(curve.vint[0] - params.v_mid)};")
            lines.append(f"    {ring}.reach_high = {_real(curve.vint[2] - params.v_mid)};")
            lines.append(f"    {ring}.coefficient_a[{band}] = {_real(a)};")
            lines.append(f"    {ring}.coefficient_b[{band}] = {_real(b)};")
            lines.append(f"    {ring}.coefficient_c[{band}] = {_real(c)};")
            lines.append(f"    {ring}.gain_prop[{band}] = {_real(curve.kp)};")

    grid = np.asarray(params.sweep)
    steps = np.diff(grid)
    if len(grid) > 64 or not np.allclose(steps, steps[0], rtol=1e-3) or abs(grid[0]) > 1e-9:
        raise BenchError("pump sweep is not an even grid from 0 V of at most 64 points")
    lines.append(f"    pumps.points = {len(grid)};")
    lines.append(f"    pumps.grid_step = {_real(float(steps[0]))};")
    lines.append(f"    pumps.rest = {_real(params.v_ref)};")
    for code in range(CODES):
        for position in range(len(grid)):
            lines.append(f"    pumps.prop_up[{code}][{position}] = {_real(params.cp_up[code][position])};")
            lines.append(f"    pumps.prop_dn[{code}][{position}] = {_real(params.cp_dn[code][position])};")
    for position in range(len(grid)):
        lines.append(f"    pumps.int_up[{position}] = {_real(params.ci_up[position])};")
        lines.append(f"    pumps.int_dn[{position}] = {_real(params.ci_dn[position])};")

    if len(params.ready_time) != READINESS_POINTS:
        raise BenchError("bias start-up table has the wrong length")
    for position, (moment, pump, reference) in enumerate(zip(params.ready_time, params.ready_pump,
                                                                 params.ready_ref)):
        lines.append(f"    bias.ready_time[{position}] = {_real(moment * 1e9)};")
        lines.append(f"    bias.ready_pump[{position}] = {_real(pump)};")
        lines.append(f"    bias.ready_reference[{position}] = {_real(reference)};")

    lpf = params.lpf
    for name, value in (("c_int", lpf["ci"]), ("r_prop", lpf["rp"]), ("c_prop", lpf["cp"]),
                        ("r_third", lpf["r3"]), ("c_third", lpf["c3"]), ("v_lo", params.v_lo),
                        ("v_mid", params.v_mid), ("v_hi", params.v_hi), ("v_ref", params.v_ref),
                        ("r_preset", params.preset_tau / lpf["ci"])):
        lines.append(f"    filter.{name} = {_real(value)};")
    lines.append("endtask")
    return "\n".join(lines) + "\n"


# cases

def lock_control(curve, target, vprop, vprop_rest, vdd):
    """vint at which a band reaches target, or None if it does not within the supply."""
    low, high = 0.0, vdd
    if not ring_frequency(curve, low, vprop, vprop_rest) <= target <= ring_frequency(curve, high, vprop, vprop_rest):
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if ring_frequency(curve, middle, vprop, vprop_rest) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def integral_gain(curve, vint):
    a, b, c = curve_coefficients(curve.vint, curve.freq)
    offset = min(max(vint - curve.vint[1], curve.vint[0] - curve.vint[1]), curve.vint[2] - curve.vint[1])
    return b + 2 * c * offset


def reachable_top(params, band, code):
    """Highest frequency a band reaches: vint at the supply and the proportional pump always UP."""
    curve = params.curves[band]
    lift = params.cp_up[code][params.middle_index] * params.lpf["rp"]
    return ring_frequency(curve, params.vdd, params.v_ref + lift, params.v_ref)


def design_product(ratio):
    """K_P I_P R_P at the design point, in Hz (K_P in Hz/V): 2 pi f_c N."""
    return calibration.CROSSOVER * ratio


def expected_code(params, band, ratio, design_code, rp_scale=1.0, kp_scale=1.0):
    """The I_P code, unrounded, that scales the product measured at design_code to the design point."""
    middle = params.middle_index
    current = 0.5 * (params.cp_up[design_code][middle] + params.cp_dn[design_code][middle])
    measured = params.curves[band].kp * kp_scale * current * params.lpf["rp"] * rp_scale
    if not measured > 0:
        raise BenchError(f"band {band} gives no proportional product")
    return design_code * design_product(ratio) / measured


def loop_figures(params, band, code, target, rp_scale=1.0, mim_scale=1.0, kp_scale=1.0):
    """Crossover, closed-loop bandwidth and margin at a band, code and target, by the loop formula of the
    architecture with the gains at the lock point and the filter's fitted poles."""
    curve = params.curves[band]
    ratio = target / F_REF
    control = lock_control(curve, target, params.v_ref, params.v_ref, params.vdd)
    if control is None:
        raise BenchError(f"band {band} does not reach {target / 1e6:.0f} MHz")
    middle = params.middle_index
    lpf = params.lpf
    loop = Loop(kp=curve.kp * kp_scale, ki=integral_gain(curve, control),
                ip=0.5 * (params.cp_up[code][middle] + params.cp_dn[code][middle]),
                ii=0.5 * (params.ci_up_mid + params.ci_dn_mid),
                rp=lpf["rp"] * rp_scale, cp=lpf["cp_loop"] * mim_scale, r3=lpf["r3"],
                c3=lpf["c3_loop"] * mim_scale, ci=lpf["ci"] * mim_scale, n=ratio, f_ref=F_REF,
                overlap=RESET_OVERLAP)
    return figures(loop)


def compliance_scale(params, band, design_code):
    """K_P scale at which the calibration must choose COMPLIANCE_CODE at the middle target."""
    return expected_code(params, band, TARGETS[1] / F_REF, design_code) / COMPLIANCE_CODE


def case_task(params, constants):
    """The cases' settings for the testbench, each computed from this run's block results."""
    window = constants["search_window"]
    rate = [ring_frequency(params.curves[band], params.v_mid, params.v_ref, params.v_ref) / (OPEN_RATIO * F_REF)
            for band in range(BANDS)]
    top = params.curves[BANDS - 1]
    top_vint = params.vdd - ringmeas.CONTROL_MARGIN
    top_rate = ring_frequency(top, top_vint, params.v_ref, params.v_ref) / (OPEN_RATIO * F_REF)
    long_window = constants["gain_window"]
    if top_rate * long_window >= 1024:
        raise BenchError("the fastest band overflows the 10-bit count")

    # every band scaled until even the fastest one misses the highest target at its top code
    highest = max(TARGETS)
    no_band = 0.95 * highest / reachable_top(params, BANDS - 1, CODES - 1)

    middle = TARGETS[1]
    fractional = (round(middle / F_REF) + SHORT_FRAC_WORD / MODULUS) * F_REF
    design = constants["cal_code"]
    search_limit = SEARCH_MARGIN * sequence.start_cycles(constants, CODES - 1, band_zero=True)
    lines = ["// generated by benches/logic.py from this run's block simulations; do not edit",
             "int target_nint [0:2];",
             "real expected_rate [0:15];",
             "real short_scale [0:15];",
             "real short_frac_scale [0:15];",
             "real slight_scale [0:15];",
             "int short_frac;",
             "real reach_scale [0:15][0:15];",
             "real compliance_gain_scale [0:15];",
             "int monitor_window, gain_window, search_limit, lock_limit, short_limit;",
             "real run_limit_us;",
             "real top_vint, top_rate, watchdog_wait, no_band_scale, spread_rp, spread_mim, bias_stretch;",
             "task automatic load_cases();"]
    for index, target in enumerate(TARGETS):
        lines.append(f"    target_nint[{index}] = {int(round(target / F_REF))};")
    for band in range(BANDS):
        lines.append(f"    expected_rate[{band}] = {_real(rate[band])};")
        rail = ring_frequency(params.curves[band], params.vdd, params.v_ref, params.v_ref)
        lines.append(f"    short_scale[{band}] = {_real((1 - SHORT_FRACTION) * middle / rail)};")
        lines.append(f"    short_frac_scale[{band}] = {_real((1 - SHORT_FRACTION) * fractional / rail)};")
        lines.append(f"    slight_scale[{band}] = {_real((1 - SLIGHT_FRACTION) * middle / rail)};")
        for code in range(CODES):
            reach = reachable_top(params, band, code)
            lines.append(f"    reach_scale[{band}][{code}] = {_real((1 - SHORT_FRACTION) * middle / reach)};")
        lines.append(f"    compliance_gain_scale[{band}] = {_real(compliance_scale(params, band, design))};")
    lines += [
        f"    short_frac = {SHORT_FRAC_WORD};",
        f"    monitor_window = {window};",
        f"    gain_window = {long_window};",
        f"    top_vint = {_real(top_vint)};",
        f"    top_rate = {_real(top_rate)};",
        f"    search_limit = {search_limit};",
        f"    run_limit_us = {_real(RUN_LIMIT * 1e6)};",
        f"    lock_limit = {LOCK_LIMIT_WINDOWS * constants['lock_window']};",
        f"    short_limit = {SHORT_LIMIT_WINDOWS * constants['lock_window']};",
        f"    watchdog_wait = {_real(WATCHDOG_MARGIN * constants['ref_timeout'] * 1e9 / F_REF)};",
        f"    no_band_scale = {_real(no_band)};",
        f"    spread_rp = {_real(SPREAD_RP)};",
        f"    spread_mim = {_real(SPREAD_MIM)};",
        f"    bias_stretch = {_real(BIAS_FULL / params.bias_start)};",
        "endtask",
    ]
    return "\n".join(lines) + "\n"


# testbench

def simulate(folder, params, constants):
    folder = Path(folder).resolve()
    (folder / "logic_params.svh").write_text(parameter_task(params))
    (folder / "logic_cases.svh").write_text(case_task(params, constants))
    image = folder / "tb_logic.vvp"
    sources = [str(ROOT / name) for name in MODELS] + [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "benches" / "logic"),
                            "-s", "tb_logic", "-o", str(image), *sources],
                           capture_output=True, text=True)
    log = build.stdout + build.stderr
    if build.returncode != 0:
        (folder / "logic_sim.log").write_text(log)
        raise BenchError(f"iverilog failed, see {folder / 'logic_sim.log'}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log += run.stdout + run.stderr
    (folder / "logic_sim.log").write_text(log)
    if run.returncode != 0 or "$finish called" not in log:
        raise BenchError(f"the testbench did not finish, see {folder / 'logic_sim.log'}")
    return run.stdout


def judge(log, params, constants):
    """Figures of the testbench, with the calibration cases judged here by the loop formula."""
    printed = spice.measures(log, [
        *WORD_CASES, "monitor_error_max", "ref_loss_flag", "no_band_flag", "case_illegal_word", "case_band_short",
        "short_railed_mhz", "short_lag_ns", "short_locked_cycles", "case_band_short_frac",
        "short_frac_locked_cycles", "slight_lag_ns", "slight_locked_cycles", "reach_railed_mhz", "reach_locked_cycles",
        "case_slow_bias", "slow_bias_error_max", "search_700_band", "search_700_code", "lock_700_lag_ns",
        "spread_band", "spread_code", "spread_released",
        "compliance_band", "compliance_code", "compliance_released", "compliance_ratio_min", "compliance_locked",
        "divider_illegal", "simulated_us"])
    if printed["divider_illegal"] != 0:
        raise BenchError(f"the logic gave the divider {printed['divider_illegal']:.0f} ratios outside 3 to 12")
    target = TARGETS[1]
    design = constants["cal_code"]
    result = {name: printed[name] for name in (
        *WORD_CASES, "monitor_error_max", "ref_loss_flag", "no_band_flag", "case_illegal_word", "case_band_short",
        "short_railed_mhz", "short_lag_ns", "short_locked_cycles", "case_band_short_frac",
        "short_frac_locked_cycles", "slight_lag_ns", "slight_locked_cycles", "reach_railed_mhz", "reach_locked_cycles",
        "case_slow_bias", "slow_bias_error_max", "search_700_band", "search_700_code", "lock_700_lag_ns",
        "simulated_us")}
    nominal = loop_figures(params, int(printed["search_700_band"]), int(printed["search_700_code"]), target)
    result["nominal_bw_mhz"] = nominal["bw"] / 1e6
    result["nominal_pm_deg"] = nominal["pm_deg"]

    # R_P and the MIM high: the calibrated loop must stay inside the bandwidth and margin limits
    band, code = int(printed["spread_band"]), int(printed["spread_code"])
    spread = loop_figures(params, band, code, target, rp_scale=SPREAD_RP, mim_scale=SPREAD_MIM)
    result["spread_code"] = code
    result["spread_bw_mhz"] = spread["bw"] / 1e6
    result["spread_pm_deg"] = spread["pm_deg"]
    result["case_spread"] = float(printed["spread_released"] == 1 and inside_limits(spread))

    # a high code: the calibration stays inside compliance, its code is the linear one and the loop locks
    band, code = int(printed["compliance_band"]), int(printed["compliance_code"])
    wanted = expected_code(params, band, target / F_REF, design, kp_scale=compliance_scale(params, band, design))
    result["compliance_code"] = code
    result["compliance_expected_code"] = round(wanted, 3)
    result["compliance_ratio_min"] = printed["compliance_ratio_min"]
    result["case_compliance"] = float(printed["compliance_released"] == 1 and printed["compliance_locked"] == 1
                                      and printed["compliance_ratio_min"] >= COMPLIANCE_RATIO
                                      and abs(code - wanted) <= CODE_TOLERANCE)
    return result


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    corner = spice.corner()
    constants = sequence.counts(names=CONSTANTS)

    params = Parameters(vdd=corner.vdd)
    measure_startup(corner, params)
    measure_pumps(corner, params)
    params.lpf = blocks.loop_filter(corner)
    measure_ring(corner, params)

    before = cpu_minutes()
    log = simulate(corner.folder, params, constants)
    testbench = cpu_minutes() - before
    result = judge(log, params, constants)
    result["testbench_cpu_minutes"] = testbench
    result["bias_start_us"] = params.bias_start * 1e6
    result["preset_tau_us"] = params.preset_tau * 1e6
    result["cpu_minutes"] = cpu_minutes()
    for name, value in result.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, ringmeas.MeasureError, OSError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
