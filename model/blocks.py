import math

import numpy as np

from tools.spice import SimulationError, measures, read_table, run

PRESET_CODE = 5
F_REF = 100e6


def code_bits(code):
    return ["vdda" if code >> bit & 1 else "0" for bit in range(4)]


def pumps(corner):
    """UP and DN currents of both pumps with their own bias, outputs held at vdd/2."""
    ip0, ip1, ip2, ip3 = code_bits(PRESET_CODE)
    lines = [corner.preamble("pump currents at vdd/2 for the loop model")]
    lines.append(f"vsupply vdda 0 pwl(0 0 1u {corner.vdd})")
    for state, up, upb, dn, dnb in (("up", "vdda", "0", "0", "vdda"),
                                    ("dn", "0", "vdda", "vdda", "0")):
        lines += [
            f"xbias_{state} vdda 0 cpi_{state} cpp_{state} lpf_{state} bias",
            f"xcpi_{state} vdda 0 {up} {upb} {dn} {dnb} cpi_{state} outi_{state} cp_i",
            f"xcpp_{state} vdda 0 {up} {upb} {dn} {dnb} cpp_{state} {ip0} {ip1} {ip2} {ip3} "
            f"outp_{state} cp_p",
            f"xlpf_{state} vdda 0 lpf_{state} hold_{state} hold_{state} prop_{state} 0 0 0 lpf",
            f"vhold_{state} hold_{state} 0 {corner.vdd / 2}",
            f"vouti_{state} outi_{state} 0 {corner.vdd / 2}",
            f"voutp_{state} outp_{state} 0 {corner.vdd / 2}",
        ]
    names = ["ii_up", "ii_dn", "ip_up", "ip_dn", "supply"]

    # read at the end of a supply ramp, because an operating point alone can
    # settle the bias in its zero-current state
    lines += [
        ".control",
        "set num_threads=1",
        "tran 5n 5u 0 20n",
        "meas tran ii_up avg i(vouti_up) from=4u to=5u",
        "meas tran ii_dn avg i(vouti_dn) from=4u to=5u",
        "meas tran ip_up avg i(voutp_up) from=4u to=5u",
        "meas tran ip_dn avg i(voutp_dn) from=4u to=5u",
        "meas tran supply avg i(vsupply) from=4u to=5u",
        ".endc",
        ".end",
    ]
    values = measures(run(corner.folder, "model_pumps", "\n".join(lines) + "\n"), names)

    # a pump sources into its held output on UP and sinks from it on DN
    currents = {"ip_up": values["ip_up"], "ip_dn": -values["ip_dn"],
                "ii_up": values["ii_up"], "ii_dn": -values["ii_dn"]}
    for name, value in currents.items():
        if not value > 0:
            raise SimulationError(f"pump current {name} = {value:g} A has the wrong sign")

    # two sets of bias, pumps and filter share the supply
    currents["supply"] = -values["supply"] / 2
    if not currents["supply"] > 0:
        raise SimulationError("pump deck draws no supply current")
    return currents


def divider_supply(corner, f_in, ratio=7):
    """Mean vddd current (A) of the divider at ratio, driven at f_in, and of the
    detector comparing its output with a 100 MHz reference."""
    period = 1 / f_in
    bits = ["vddd" if ratio >> bit & 1 else "0" for bit in range(4)]
    stop = 40e-9 + 12 * ratio * period
    lines = [corner.preamble("divider and detector supply current for the loop model"),
             f"vsupply vddd 0 {corner.vdd}",
             f"vfin fin_source 0 pulse(0 {corner.vdd} 0 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})",
             "rfin fin_source fin 100",
             f"vref ref_source 0 pulse(0 {corner.vdd} 1n 50p 50p 4.95n 10n)",
             "rref ref_source ref 100",
             f"xmmd vddd 0 fin fout {' '.join(bits)} mmd",
             "xpfd vddd 0 ref fout vddd 0 0 up upb dn dnb upi upib dni dnib pfd",
             "cup up 0 5f", "cupb upb 0 5f", "cdn dn 0 5f", "cdnb dnb 0 5f",
             "cupi upi 0 5f", "cupib upib 0 5f", "cdni dni 0 5f", "cdnib dnib 0 5f",
             ".control",
             "set num_threads=1",
             f"tran {period / 50:.4e} {stop:g} 0 {period / 50:.4e}",
             f"meas tran divider_supply avg i(vsupply) from=40n to={stop:g}",
             f"meas tran divider_edges trig v(fout) val={corner.vdd / 2} rise=2 "
             f"targ v(fout) val={corner.vdd / 2} rise=10",
             ".endc",
             ".end"]
    values = measures(run(corner.folder, "model_divider", "\n".join(lines) + "\n"),
                      ["divider_supply", "divider_edges"])
    expected = 8 * ratio * period
    if abs(values["divider_edges"] / expected - 1) > 0.01:
        raise SimulationError(f"divider gives {values['divider_edges'] / 8:g} s a cycle, "
                              f"not {expected / 8:g} s at ratio {ratio}")
    return -values["divider_supply"]


# the bandwidth limit (1.6 MHz) with some room; above it the reference buffer of the
# filter adds a zero that two poles cannot follow, and no figure reads that range
FIT_TOP = 2e6


def fit_filter(freq, y_vint, y_vpf, h_prop, r3):
    """Physical parts and the poles that the loop sees.

    C_I comes from the vint admittance, C_3 from R_3 (measured at DC) and the vprop
    time constant, and C_P from the vpf admittance less the C_3 branch at the lowest
    frequencies. The loop's w_p and w_3 are the real, stable pole pair nearest the
    transimpedance vprop / i(vpf) below FIT_TOP. R_3 loading of C_P and the
    reference buffer's output impedance both move them from 1/(R_P C_P) and
    1/(R_3 C_3), and only the fitted pair reproduces the loop's phase. Where the
    buffer cancels the second pole below FIT_TOP, w_3 ends a thousand times above it.
    """
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    y_vint = np.asarray(y_vint, dtype=complex)
    y_vpf = np.asarray(y_vpf, dtype=complex)
    h_prop = np.asarray(h_prop, dtype=complex)
    if len(w) < 8 or not all(np.all(np.isfinite(a)) for a in (y_vint, y_vpf, h_prop)):
        raise SimulationError("filter response is short or not finite")
    if not r3 > 0:
        raise SimulationError(f"R_3 reads {r3:g} ohm")

    low = w <= 10 * w[0]
    band = w <= 2 * np.pi * FIT_TOP
    if np.count_nonzero(band) < 6:
        raise SimulationError("too few points below the fit limit")
    ci = float(np.median(np.imag(y_vint[low]) / w[low]))
    tau3 = float(np.median(np.imag(1 / h_prop[band]) / w[band]))
    c3 = tau3 / r3
    rest = y_vpf - 1j * w * c3 * h_prop
    cp = float(np.median(np.imag(rest[low]) / w[low]))

    transimpedance = h_prop / y_vpf
    s = 1j * w[band]
    admittance = 1 / transimpedance[band]
    g, w_p, w_3 = _two_pole_fit(s, admittance)
    rp = 1 / g
    model = rp / ((1 + s / w_p) * (1 + s / w_3))
    residual = float(np.max(np.abs(model / transimpedance[band] - 1)))

    values = {"ci": ci, "rp": rp, "cp": cp, "r3": r3, "c3": c3,
              "cp_loop": 1 / (rp * w_p), "c3_loop": 1 / (r3 * w_3),
              "fp_loop": w_p / (2 * np.pi), "f3_loop": w_3 / (2 * np.pi), "fit_residual": residual}
    for name, value in values.items():
        if not (value >= 0 and math.isfinite(value)) or (name != "fit_residual" and value == 0):
            raise SimulationError(f"filter fit gives {name} = {value:g}")
    if residual > 0.05:
        raise SimulationError(f"filter fit misses the transimpedance by {100 * residual:.0f} %")
    return values


def _pole_pair(s, admittance, w_3):
    """g and w_p of g (1 + s / w_p) (1 + s / w_3) nearest the admittance, and the
    weighted squared error, or None where g or w_p is not positive."""
    weight = 1 / np.abs(admittance)
    basis = np.column_stack([np.ones_like(s), s]) * weight[:, None]
    target = admittance / (1 + s / w_3) * weight
    g, slope = _complex_lstsq(basis, target)
    if not (g > 0 and slope > 0):
        return None
    error = basis @ np.array([g, slope]) - target
    return g, g / slope, float(np.sum(np.abs(error) ** 2))


def _two_pole_fit(s, admittance):
    """g, w_p and w_3 of the real, stable pole pair nearest the admittance. The second
    pole is searched from the fit's top frequency to a thousand times above it, where
    the pair is a single pole within the data."""
    top = float(np.max(np.abs(s)))
    candidates = np.logspace(math.log10(top), math.log10(1e3 * top), 241)
    errors = [(_pole_pair(s, admittance, w_3) or (0, 0, math.inf))[2] for w_3 in candidates]
    k = int(np.argmin(errors))
    if not math.isfinite(errors[k]):
        g = float(np.real(np.mean(admittance[:3])))
        raise SimulationError(f"no real, stable pole pair fits the transimpedance "
                              f"(R_P reads {1 / g if g else math.inf:g} ohm)")

    # golden-section search on log w_3 between the neighbours of the best candidate
    low = math.log(candidates[max(k - 1, 0)])
    high = math.log(candidates[min(k + 1, len(candidates) - 1)])
    error_at = lambda x: (_pole_pair(s, admittance, math.exp(x)) or (0, 0, math.inf))[2]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        if error_at(a) < error_at(b):
            high = b
        else:
            low = a
    w_3 = math.exp((low + high) / 2)
    g, w_p, _ = _pole_pair(s, admittance, w_3)
    return g, min(w_p, w_3), min(max(w_p, w_3), candidates[-1])


def _complex_lstsq(basis, target):
    a = np.vstack([basis.real, basis.imag])
    b = np.concatenate([target.real, target.imag])
    return np.linalg.lstsq(a, b, rcond=None)[0]


def loop_filter(corner):
    half = corner.vdd / 2
    lines = [corner.preamble("loop filter small-signal fit for the loop model")]
    lines.append(f"vsupply vdda 0 {corner.vdd}")
    for name, vint_ac, vpf_ac in (("i", 1, 0), ("p", 0, 1), ("r", 0, 0)):
        lines += [
            f"xbias_{name} vdda 0 cpi_{name} cpp_{name} lpf_{name} bias",
            f"rcpi_{name} vdda cpi_{name} 50k",
            f"rcpp_{name} vdda cpp_{name} 50k",
            f"vsense_{name} lpf_{name} lpfb_{name} 0",
            f"xlpf_{name} vdda 0 lpfb_{name} vint_{name} vpf_{name} vprop_{name} 0 0 0 lpf",
            f"vint_{name} vint_{name} 0 dc {half} ac {vint_ac}",
            f"vpf_{name} vpf_{name} 0 dc {half} ac {vpf_ac}",
        ]

    # R_3 at DC: a small current drawn from vprop drops across it alone
    lines.append("ir3 vprop_r 0 1u")

    # R_P's reference, read on a copy with vpf and vprop left open
    lines += ["xbias_o vdda 0 cpi_o cpp_o lpf_o bias",
              "rcpi_o vdda cpi_o 50k",
              "rcpp_o vdda cpp_o 50k",
              "xlpf_o vdda 0 lpf_o vint_o vpf_o vprop_o 0 0 0 lpf",
              f"vint_o vint_o 0 {half}"]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let bias_i = i(vsense_i)",
        "let bias_p = i(vsense_p)",
        "let r3_drop = v(vpf_r) - v(vprop_r)",
        "let vref = v(vpf_o)",
        "print bias_i bias_p r3_drop vref",
        "ac dec 10 30k 30meg",
        "let yi_re = real(-i(vint_i))",
        "let yi_im = imag(-i(vint_i))",
        "let yp_re = real(-i(vpf_p))",
        "let yp_im = imag(-i(vpf_p))",
        "let h_re = real(v(vprop_p))",
        "let h_im = imag(v(vprop_p))",
        "wrdata model_lpf_ac.dat yi_re yi_im yp_re yp_im h_re h_im",
        ".endc",
        ".end",
    ]
    log = run(corner.folder, "model_lpf", "\n".join(lines) + "\n", outputs=("model_lpf_ac.dat",))

    # the bias must have started, or the R_P buffer reads as an open
    op = measures(log, ["bias_i", "bias_p", "r3_drop", "vref"])
    for column in ("bias_i", "bias_p"):
        current = abs(op[column])
        if current < 5e-6:
            raise SimulationError(f"lpf bias current {current:g} A: the bias did not start")

    freq, response = filter_response(corner.folder)
    values = fit_filter(freq, response["yi"], response["yp"], response["h"], op["r3_drop"] / 1e-6)
    values["vref"] = op["vref"]
    if abs(values["vref"] - half) > 0.1 * corner.vdd:
        raise SimulationError(f"R_P's reference rests at {values['vref']:.3f} V, not near vdd/2")
    return values


def filter_response(folder):
    """Frequencies and the complex yi, yp and h columns of the filter run's AC table in folder."""
    table = read_table(folder / "model_lpf_ac.dat")
    response = {name: np.array(table[name + "_re"]) + 1j * np.array(table[name + "_im"]) for name in ("yi", "yp", "h")}
    return np.array(table["frequency"]), response


# detector error of the offset run's outer points, well inside the reset overlap's linear range
OFFSET_ERROR = 40e-12
OFFSET_WARM = 3
OFFSET_CYCLES = 8
OFFSET_START = 20e-9

# The charge at zero error is a small difference of the two overlap pulses. At reltol 1e-4 and a
# 100 ps cap it reads a third low, and at 3e-5 and 50 ps it is within 1 % of 1e-5 and 20 ps.
OFFSET_MAX_STEP = 50e-12
OFFSET_RELTOL = 3e-5
OFFSET_LABELS = ("zero", "late", "early")


def offset_errors():
    """Detector error of every reference cycle of the offset run: zero, then late, then early."""
    errors = []
    for error in (0.0, OFFSET_ERROR, -OFFSET_ERROR):
        errors += [error] * (OFFSET_WARM + OFFSET_CYCLES)
    return errors


def offset_windows():
    """Counted window (start, stop) of each error in offset_errors, half a period either side of
    its reference edges."""
    windows = []
    for segment in range(3):
        first = segment * (OFFSET_WARM + OFFSET_CYCLES) + OFFSET_WARM
        start = OFFSET_START + (first - 0.5) / F_REF
        windows.append((start, start + OFFSET_CYCLES / F_REF))
    return windows


def offset_deck(corner, vint, code):
    vdd = corner.vdd
    edge = 80e-12
    points = ["0 0"]
    for cycle, error in enumerate(offset_errors()):
        rise = OFFSET_START + cycle / F_REF + error
        fall = rise + 4e-9
        points.append(f"{rise - edge / 2:.6e} 0 {rise + edge / 2:.6e} {vdd} "
                      f"{fall - edge / 2:.6e} {vdd} {fall + edge / 2:.6e} 0")
    stop = OFFSET_START + len(offset_errors()) / F_REF
    lines = [
        corner.preamble("pump charge at small detector errors for the loop model"),
        f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vdd}",
        "xbias vdda 0 ib_cpi ib_cpp ib_lpf bias",
        "xpfd vddd 0 ref div vddd 0 0 up upb dn dnb upi upib dni dnib pfd",
        "xcpi vdda 0 upi upib dni dnib ib_cpi outi cp_i",
        "vmeasi outi vint 0",
        "xcpp vdda 0 up upb dn dnb ib_cpp " + " ".join(code_bits(code)) + " outp cp_p",
        "vmeasp outp vpf 0",
        "xlpf vdda 0 ib_lpf vint vpf vprop 0 0 0 lpf",
        f".ic v(vint)={vint:.5f}",
        f"vref refsource 0 pulse(0 {vdd} {OFFSET_START - edge / 2:.6e} {edge:.3g} {edge:.3g} "
        f"{0.5 / F_REF - edge:.4g} {1 / F_REF:.4g})",
        "rref refsource ref 50",
        "vdiv divsource 0 pwl(" + "\n+ ".join(points) + ")",
        "rdiv divsource div 50",
        f".options reltol={OFFSET_RELTOL:.3g}",
        ".control",
        "set num_threads=1",
        f"tran 10p {stop:.6e} 0 {OFFSET_MAX_STEP:.3g}",
    ]
    for label, (start, end) in zip(OFFSET_LABELS, offset_windows()):
        for pump in ("i", "p"):
            lines.append(f"meas tran q{pump}_{label} integ i(vmeas{pump}) from={start:.6e} to={end:.6e}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def offset_figures(zero, late, early, error=OFFSET_ERROR):
    """Charge a cycle at zero error (C), charge gain (A) and balance point (s, positive when the
    divider must lag) of a pump, from its charge a cycle at zero, late and early errors."""
    values = (zero, late, early)
    if not all(math.isfinite(value) for value in values) or not error > 0:
        raise SimulationError("pump charge run gave a value that is not finite")
    gain = (late - early) / (2 * error)
    if not gain > 0:
        raise SimulationError(f"pump charge falls as the divider lags (gain {gain:.3g} A)")
    return {"charge": zero, "gain": gain, "balance": -zero / gain}


def pump_offsets(corner, vint, code):
    """Each pump's charge a cycle at zero detector error and its charge gain, from the transistor
    detector and both pumps into the filter at vint and I_P code."""
    names = [f"q{pump}_{label}" for label in OFFSET_LABELS for pump in ("i", "p")]
    values = measures(run(corner.folder, "model_offsets", offset_deck(corner, vint, code)), names)
    return {pump: offset_figures(*(values[f"q{pump}_{label}"] / OFFSET_CYCLES for label in OFFSET_LABELS))
            for pump in ("i", "p")}
