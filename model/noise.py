import math

import numpy as np

from model.blocks import PRESET_CODE, code_bits
from model.loop import open_loop, simulate
from tools.spice import SimulationError, measures, read_table, run

F_LOW = 10e3
F_HIGH = 50e6
# ngspice refuses .noise under KLU, which the sign-off header turns on, so noise decks go
# back to the default solver
NOISE_SOLVER = ".options sparse"


def welch(x, f_sample, segments=8):
    """One-sided PSD (units^2/Hz) with Hann segments overlapped by half."""
    x = np.asarray(x, dtype=float)
    length = 2 * len(x) // (segments + 1)
    if length < 64 or not np.all(np.isfinite(x)):
        raise ValueError("record too short or not finite for a spectrum")
    window = np.hanning(length)
    scale = f_sample * np.sum(window ** 2)
    total = np.zeros(length // 2 + 1)
    count = 0
    for start in range(0, len(x) - length + 1, length // 2):
        piece = x[start:start + length]
        piece = piece - np.mean(piece)
        total += np.abs(np.fft.rfft(piece * window)) ** 2
        count += 1
    psd = 2 * total / (count * scale)
    psd[0] /= 2
    if length % 2 == 0:
        psd[-1] /= 2
    return np.fft.rfftfreq(length, 1 / f_sample), psd


def spectrum(freq, psd, low=F_LOW, high=F_HIGH):
    """The positive-frequency part of a PSD as arrays, refused unless it is finite, not
    negative, in rising order and spans low to high."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.shape != psd.shape:
        raise ValueError(f"spectrum of {freq.shape} frequencies and {psd.shape} values")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))) or np.any(psd < 0):
        raise ValueError("spectrum not finite or negative")
    psd = psd[freq > 0]
    freq = freq[freq > 0]
    if np.any(np.diff(freq) <= 0):
        raise ValueError("spectrum frequencies out of order")
    if len(freq) < 2 or freq[0] > low * 1.001 or freq[-1] < high * 0.999:
        raise ValueError(f"spectrum spans {freq[0]:g} to {freq[-1]:g} Hz, not {low:g} to {high:g}"
                         if len(freq) else "spectrum is empty")
    return freq, psd


def integrate(freq, psd, low=F_LOW, high=F_HIGH):
    freq, psd = spectrum(freq, psd, low, high)
    grid = np.logspace(math.log10(low), math.log10(high), 4000)
    values = np.exp(np.interp(np.log(grid), np.log(np.maximum(freq, 1e-30)),
                              np.log(np.maximum(psd, 1e-300))))
    return float(np.trapezoid(values, grid))


def modulator_share(loop, frac, modulator, settle_cycles=4000, record_cycles=2 ** 16):
    """Output phase PSD (rad^2/Hz) of the sampled loop with the modulator, which holds
    the shaped quantization noise and its folding by the pump mismatch, and the
    mean time each pump conducts in a reference cycle."""
    y = np.asarray(modulator(frac, settle_cycles + record_cycles), dtype=float)
    if len(y) != settle_cycles + record_cycles:
        raise ValueError("modulator returned a short sequence")
    error, phase = simulate(loop, y=y, frac=frac)
    error = error[settle_cycles:]
    freq, psd = welch(2 * math.pi * phase[settle_cycles:], loop.f_ref, segments=8)
    on_up = loop.overlap + float(np.mean(np.maximum(error, 0)))
    on_dn = loop.overlap + float(np.mean(np.maximum(-error, 0)))
    return freq, psd, on_up, on_dn


def pump_to_phase(loop, freq, path):
    """|output phase / pump noise current|^2 in rad^2/A^2 for the proportional or
    integral pump."""
    w = 2 * math.pi * np.asarray(freq, dtype=float)
    s = 1j * w
    gain = open_loop(loop, w)
    if path == "p":
        forward = 2 * math.pi * loop.kp * loop.rp / ((1 + s / loop.w_p) * (1 + s / loop.w_3)) / s
    elif path == "i":
        forward = 2 * math.pi * loop.ki / (loop.ci * s ** 2)
    else:
        raise ValueError(f"unknown pump path {path!r}")
    return np.abs(forward / (1 + gain)) ** 2


def vprop_to_phase(loop, freq):
    w = 2 * math.pi * np.asarray(freq, dtype=float)
    return np.abs(2 * math.pi * loop.kp / (1j * w) / (1 + open_loop(loop, w))) ** 2


def vco_to_phase(loop, freq):
    w = 2 * math.pi * np.asarray(freq, dtype=float)
    return np.abs(1 / (1 + open_loop(loop, w))) ** 2


def pump_noise(corner):
    """Output noise current PSD (A^2/Hz) of each pump with its own bias, in its UP and
    DN state, with the output held at vdd/2 through a noiseless current sense."""
    half = corner.vdd / 2
    bits = " ".join(code_bits(PRESET_CODE))
    lines = [corner.preamble("pump output noise for the loop model"), NOISE_SOLVER,
             f"vsupply vdda 0 dc {corner.vdd} ac 1"]
    cases = []
    for state, up, upb, dn, dnb in (("up", "vdda", "0", "0", "vdda"),
                                    ("dn", "0", "vdda", "vdda", "0")):
        for pump in ("i", "p"):
            case = f"{pump}_{state}"
            cases.append(case)
            if pump == "i":
                cell = f"xcp_{case} vdda 0 {up} {upb} {dn} {dnb} b_{case} out_{case} cp_i"
                bias = f"xbias_{case} vdda 0 b_{case} bx_{case} by_{case} bias"
            else:
                cell = f"xcp_{case} vdda 0 {up} {upb} {dn} {dnb} b_{case} {bits} out_{case} cp_p"
                bias = f"xbias_{case} vdda 0 bx_{case} b_{case} by_{case} bias"
            lines += [bias, cell,
                      f"rx_{case} vdda bx_{case} 50k",
                      f"ry_{case} vdda by_{case} 50k",
                      f"vsense_{case} out_{case} hold_{case} 0",
                      f"vhold_{case} hold_{case} 0 {half}",
                      f"hsense_{case} sense_{case} 0 vsense_{case} 1"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for case in cases:
        lines.append(f"let dc_{case} = i(vsense_{case})")
    lines.append("print " + " ".join(f"dc_{case}" for case in cases))
    for case in cases:
        lines += [f"noise v(sense_{case}) vsupply dec 10 {F_LOW / 2:g} {F_HIGH * 2:g}",
                  f"setplot noise{2 * cases.index(case) + 1}",
                  f"let s_{case} = onoise_spectrum ^ 2",
                  f"wrdata model_noise_{case}.dat s_{case}",
                  "setplot const"]
    lines += [".endc", ".end"]
    outputs = [f"model_noise_{case}.dat" for case in cases]
    log = run(corner.folder, "model_pump_noise", "\n".join(lines) + "\n", outputs=outputs)

    op = measures(log, [f"dc_{case}" for case in cases])
    result = {}
    for case in cases:
        current = abs(op[f"dc_{case}"])
        if current < 1e-6:
            raise SimulationError(f"pump {case} conducts {current:g} A at the noise run's operating point")
        table = read_table(corner.folder / f"model_noise_{case}.dat")
        result[case] = (np.array(table["frequency"]), np.array(table[f"s_{case}"]))
    return result


def filter_noise(corner):
    """Noise voltage PSD (V^2/Hz) at vprop from R_P, its reference buffer and R_3,
    with vint held and vpf left to the filter."""
    half = corner.vdd / 2
    lines = [corner.preamble("loop filter noise at vprop for the loop model"), NOISE_SOLVER,
             f"vsupply vdda 0 dc {corner.vdd} ac 1",
             "xbias vdda 0 bx by lpf_bias bias",
             "rx vdda bx 50k",
             "ry vdda by 50k",
             "xlpf vdda 0 lpf_bias vint vpf vprop 0 0 0 lpf",
             f"vint vint 0 {half}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op",
             "let vpf_dc = v(vpf)",
             "print vpf_dc",
             f"noise v(vprop) vsupply dec 10 {F_LOW / 2:g} {F_HIGH * 2:g}",
             "setplot noise1",
             "let s_vprop = onoise_spectrum ^ 2",
             "wrdata model_noise_vprop.dat s_vprop",
             ".endc", ".end"]
    log = run(corner.folder, "model_filter_noise", "\n".join(lines) + "\n",
              outputs=("model_noise_vprop.dat",))
    vpf = measures(log, ["vpf_dc"])["vpf_dc"]
    if abs(vpf - half) > 0.2 * corner.vdd:
        raise SimulationError(f"vpf rests at {vpf:.3f} V, the R_P reference is not near vdd/2")
    table = read_table(corner.folder / "model_noise_vprop.dat")
    return np.array(table["frequency"]), np.array(table["s_vprop"])


def loop_phase_noise(loop, pumps_psd, filter_psd, on_up, on_dn, ring_psd=None):
    """Output phase PSD (rad^2/Hz) of each share on a common grid. A pump's noise is
    scaled by the share of the reference cycle in which it conducts, which is
    conservative for its flicker part."""
    freq = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 400)

    def at(pair):
        source, psd = spectrum(*pair)
        return np.exp(np.interp(np.log(freq), np.log(source), np.log(np.maximum(psd, 1e-300))))

    duty_up = on_up * loop.f_ref
    duty_dn = on_dn * loop.f_ref
    pumps = (pump_to_phase(loop, freq, "p") * (duty_up * at(pumps_psd["p_up"]) + duty_dn * at(pumps_psd["p_dn"]))
             + pump_to_phase(loop, freq, "i") * (duty_up * at(pumps_psd["i_up"]) + duty_dn * at(pumps_psd["i_dn"])))
    shares = {"freq": freq, "pumps": pumps, "filter": vprop_to_phase(loop, freq) * at(filter_psd)}
    if ring_psd is not None:
        shares["ring"] = vco_to_phase(loop, freq) * at(ring_psd)
    return shares


def jitter_seconds(phase_rad2, f_out):
    if not math.isfinite(phase_rad2) or phase_rad2 < 0:
        raise ValueError(f"phase power {phase_rad2} rad^2")
    return math.sqrt(phase_rad2) / (2 * math.pi * f_out)
