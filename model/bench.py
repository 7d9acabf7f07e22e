import csv
import math
import sys
from dataclasses import replace


from model import blocks, noise, ring_noise, sequence
from model.acquire import Release, acquire
from model.loop import figures, fractional_spur, pick_worst
from model.calibration import step_left
from model.measure import (F_REF, LOCK_TARGETS, accepted, build_loop, calibrated_code, calibration_codes,
                           calibration_means, filter_poles, lock_gains, measure_blocks, placement_mv,
                           search_band)
from tools import spice
from tools.hkmash import hkmash

SPUR_WORDS = (1, 2, 5, 13, 37, 63, 64, 100, 126)
SPUR_N = 7
JITTER_WORD = 37
RELEASE_PHASES = (0.0, 0.25, 0.5, 0.75)
ACQUIRE_LIMIT = 20e-6


def words(target):
    """NINT and FRAC for an output frequency."""
    n_int = int(math.floor(target / F_REF + 1e-9))
    return n_int, int(round((target / F_REF - n_int) * 127))


def loop_rows(found, counts, targets=LOCK_TARGETS):
    """Bandwidth and margin at the lock point of every target in every band that
    reaches it and that the band search can end on for it, at every code that the
    calibration can choose there."""
    frequencies = held(found)
    rows, failed = [], []
    for band in found.curves:
        for target in targets:
            if not accepted(frequencies[band], target, counts["band_window"]):
                continue
            gains = lock_gains(found, band, target)
            if gains is None:
                continue
            for code in calibration_codes(found, band, target, counts):
                if code is None:
                    failed.append((band, target))
                    continue
                loop = build_loop(found, band, target, code)
                rows.append({"band": band, "target": target, "vint": gains[0], "kp": loop.kp,
                             "ki": loop.ki, "code": code, **figures(loop)})
    return rows, failed


def held(found):
    """Frequency of every measured band with C_I at V_mid and the pumps off."""
    return {band: freq[1] for band, freq in found.coarse.items()}


def lock_times(found, counts):
    """Lock time from reset at each lock target: the sequencer's cycles up to loop_en,
    then acquisition in the band that the search leaves, at every code that the
    calibration can choose and every start phase of the divider."""
    w_p, w_3 = filter_poles(found)
    rows = []
    for target in LOCK_TARGETS:
        frequencies = held(found)
        band = search_band(frequencies, target)
        if not accepted(frequencies[band], target, counts["band_window"]):
            raise spice.SimulationError(f"no band within 1/{counts['band_window']} of "
                                        f"{target / 1e6:.0f} MHz (cal_fail)")
        if band not in found.curves:
            raise spice.SimulationError(f"the search leaves band {band} for {target / 1e6:.0f} MHz, "
                                        "which has no curve")
        n_int, frac = words(target)
        codes = calibration_codes(found, band, target, counts)
        if None in codes:
            raise spice.SimulationError(f"band {band}: the calibration can fail for "
                                        f"{target / 1e6:.0f} MHz (cal_fail)")
        y = hkmash(frac, int(2 * ACQUIRE_LIMIT * F_REF))
        for code in codes:
            start = sequence.start_cycles(counts, code, band_zero=band == 0) / F_REF
            gap = sequence.release_gap(counts, code) / F_REF
            release_vprop = -found.pumps["ip_dn"] * found.lpf["rp"] * step_left(w_p, w_3, gap)
            loop = build_loop(found, band, target, code)
            for phase in RELEASE_PHASES:
                result = acquire(loop, found.curves[band], found.vref, n_int, y,
                                 Release(found.vmid, release_vprop, phase),
                                 counts["lock_window"], counts["lock_windows"], ACQUIRE_LIMIT)
                rows.append({"target": target, "band": band, "code": code, "phase": phase,
                             "start": start, "acquire": result.lock_s,
                             "lock": None if result.lock_s is None else start + result.lock_s})
    return rows


def search_loop(found, counts, target):
    band = search_band(held(found), target)
    code = calibrated_code(found, band, target, counts)
    return band, code, build_loop(found, band, target, code)


def fractional_loop(found, counts, frac, code=None):
    """The loop at N = SPUR_N and F = frac, in the band that the search leaves for the
    integer target and with its gains there, at the code that the calibration chooses
    for N + F/127 (or at code)."""
    base = SPUR_N * F_REF
    band = search_band(held(found), base)
    target = (SPUR_N + frac / 127) * F_REF
    code = code or calibrated_code(found, band, target, counts)
    return band, code, replace(build_loop(found, band, base, code), n=SPUR_N + frac / 127)


def measure_loop_at(corner, band, f_out):
    """The loop in band at f_out with the pumps at code 5, from this corner's pumps,
    filter and that band alone."""
    found = measure_blocks(corner, bands=[band], targets=[f_out])
    return build_loop(found, band, f_out, blocks.PRESET_CODE)


def spur_sweep(found, counts, modulator):
    results = []
    for frac in SPUR_WORDS:
        band, code, loop = fractional_loop(found, counts, frac)
        level, freq = fractional_spur(loop, frac, modulator)
        results.append({"frac": frac, "band": band, "code": code, "dbc": level, "offset": freq})
    return results


def jitter_estimate(corner, found, counts, modulator):
    """Random jitter estimate (s) in fractional mode at N = 7, worst over the swept words
    and the codes that the calibration can choose, with the share of each source. The
    ring's share comes from its lock point at the integer target."""
    base = SPUR_N * F_REF
    band = search_band(held(found), base)
    vint = lock_gains(found, band, base)[0]
    pumps_psd = noise.pump_noise(corner)
    filter_psd = noise.filter_noise(corner)
    isf = ring_noise.isf_run(corner, band, vint, found.vref, base)
    freq, spectra = ring_noise.bias_point_noise(corner, band, vint, found.vref, isf["voltages"])
    ring_psd = (freq, ring_noise.free_running_psd(freq, spectra, isf["phases"], isf["sensitivity"]))

    results = []
    for frac in SPUR_WORDS:
        codes = calibration_codes(found, band, (SPUR_N + frac / 127) * F_REF, counts)
        if None in codes:
            raise spice.SimulationError(f"band {band}: the calibration can fail at F = {frac}")
        for code in codes:
            _, _, fractional = fractional_loop(found, counts, frac, code)
            matched = replace(fractional, ip_up=fractional.ip, ip_dn=fractional.ip,
                              ii_up=fractional.ii, ii_dn=fractional.ii)
            mod_freq, mod_psd, on_up, on_dn = noise.modulator_share(fractional, frac, modulator)
            clean_freq, clean_psd, _, _ = noise.modulator_share(matched, frac, modulator)
            shares = noise.loop_phase_noise(fractional, pumps_psd, filter_psd, on_up, on_dn, ring_psd)
            power = {name: noise.integrate(shares["freq"], shares[name]) for name in ("pumps", "filter", "ring")}
            shaped = noise.integrate(mod_freq, mod_psd)
            power["modulator"] = min(noise.integrate(clean_freq, clean_psd), shaped)
            power["folding"] = shaped - power["modulator"]
            total = noise.jitter_seconds(sum(power.values()), fractional.f_out)
            share = {name: noise.jitter_seconds(value, fractional.f_out) for name, value in power.items()}
            results.append({"code": code, "frac": frac, "jitter": total, **share})
    return pick_worst(results, key=lambda row: row["jitter"], lowest=False), results, isf


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def write_report(corner, found, counts, rows, locks, spurs):
    folder = corner.folder
    write_csv(folder / "model_blocks.csv", ["quantity", "value"],
              [[name, f"{value:.6g}"] for name, value in list(found.pumps.items()) + list(found.lpf.items())])
    write_csv(folder / "model_bands.csv", ["band", "f_low_hz", "f_mid_hz", "f_high_hz", "ends"],
              [[band] + [f"{f:.6g}" for f in freq] + ["measured" if band in found.measured_ends else "scaled"]
               for band, freq in found.coarse.items()])
    curve_rows = []
    for band, curve in found.curves.items():
        curve_rows += [[band, "curve", f"{v:.4f}", f"{f:.6g}"] for v, f in zip(curve.vint, curve.freq)]
        curve_rows += [[band, "kp", f"{v:.4f}", f"{k:.6g}"] for v, k in zip(curve.kp_vint, curve.kp)]
    write_csv(folder / "model_curves.csv", ["band", "kind", "vint", "value"], curve_rows)
    calibration = []
    for band in found.curves:
        up, dn = calibration_means(found, band, counts)
        for target in LOCK_TARGETS:
            codes = calibration_codes(found, band, target, counts)
            calibration.append([band, f"{target:.6g}", f"{found.swing_freq[band][0]:.6g}",
                                f"{found.swing_freq[band][1]:.6g}", f"{up:.3f}", f"{dn:.3f}",
                                " ".join("fail" if code is None else str(code) for code in codes)])
    write_csv(folder / "model_calibration.csv",
              ["band", "target_hz", "f_up_hz", "f_dn_hz", "count_up", "count_dn", "codes"], calibration)
    write_csv(folder / "model_loops.csv",
              ["band", "target_hz", "vint", "kp_hz_per_v", "ki_hz_per_v", "code", "f_c_hz", "bw_hz", "pm_deg"],
              [[row["band"], f"{row['target']:.6g}", f"{row['vint']:.4f}", f"{row['kp']:.5g}",
                f"{row['ki']:.5g}", row["code"], f"{row['f_c']:.5g}", f"{row['bw']:.5g}",
                f"{row['pm_deg']:.3f}"] for row in rows])
    write_csv(folder / "model_lock.csv",
              ["target_hz", "band", "code", "divider_phase", "release_us", "acquire_us", "lock_us"],
              [[f"{row['target']:.6g}", row["band"], row["code"], row["phase"], f"{row['start'] * 1e6:.3f}",
                "none" if row["acquire"] is None else f"{row['acquire'] * 1e6:.3f}",
                "none" if row["lock"] is None else f"{row['lock'] * 1e6:.3f}"] for row in locks])
    write_csv(folder / "model_sequence.csv", ["count", "value", "source"],
              [[key, value, "rtl/" + sequence.COUNTS[key][0]] for key, value in counts.items()])
    write_csv(folder / "model_spurs.csv", ["frac", "band", "code", "spur_dbc", "offset_hz"],
              [[spur["frac"], spur["band"], spur["code"], f"{spur['dbc']:.2f}", f"{spur['offset']:.6g}"]
               for spur in spurs])


def main():
    corner = spice.corner()
    counts = sequence.counts()
    if counts["cal_code"] != blocks.PRESET_CODE:
        raise spice.SimulationError(f"the sequencer calibrates at code {counts['cal_code']}, "
                                    f"the pumps are measured at {blocks.PRESET_CODE}")
    found = measure_blocks(corner)
    rows, failed = loop_rows(found, counts)
    for band, target in failed:
        print(f"band {band} at {target / 1e6:.2f} MHz: the calibration can leave 1 to 15 (cal_fail)",
              file=sys.stderr)
    narrow = pick_worst(rows, key=lambda row: row["bw"])
    wide = pick_worst(rows, key=lambda row: row["bw"], lowest=False)
    margin = pick_worst(rows, key=lambda row: row["pm_deg"])
    locks = lock_times(found, counts)
    spurs = spur_sweep(found, counts, hkmash)
    worst_spur = pick_worst(spurs, key=lambda row: row["dbc"], lowest=False)
    write_report(corner, found, counts, rows, locks, spurs)

    figures_out = [("bw_min_mhz", narrow["bw"] / 1e6), ("bw_max_mhz", wide["bw"] / 1e6),
                   ("pm_min_deg", margin["pm_deg"]), ("frac_spur_dbc", worst_spur["dbc"])]
    for target in LOCK_TARGETS:
        band, code, _ = search_loop(found, counts, target)
        figures_out.append((f"ip_code_{target / 1e6:.0f}mhz", code))
    write_csv(corner.folder / "model_checks.csv", ["check", "value"],
              [["lock_placement_half_density_mv", f"{placement_mv(found, LOCK_TARGETS):.2f}"],
               ["loop_rows", len(rows)], ["cal_fail_rows", len(failed)]])

    # jitter is specified at the typical corner alone
    if corner.process == "tt":
        worst, jitter_rows, isf = jitter_estimate(corner, found, counts, hkmash)
        keys = ["jitter", "ring", "pumps", "filter", "modulator", "folding"]
        write_csv(corner.folder / "model_jitter.csv", ["code", "frac"] + [key + "_ps" for key in keys],
                  [[row["code"], row["frac"]] + [f"{row[key] * 1e12:.3f}" for key in keys]
                   for row in jitter_rows])
        figures_out.append(("jitter_rms_ps", worst["jitter"] * 1e12))

        # analog supply of ring, buffers, samplers, pumps, bias, filter, divider and
        # detector; the logic is co-simulated and has no transistor current to add
        f_vco = (SPUR_N + JITTER_WORD / 127) * F_REF
        divider = blocks.divider_supply(corner, f_vco, ratio=SPUR_N)
        current = isf["supply_current"] + found.pumps["supply"] + divider
        power_mw = current * corner.vdd * 1e3
        figures_out.append(("fom_db", 10 * math.log10(worst["jitter"] ** 2 * power_mw)))
        write_csv(corner.folder / "model_power.csv", ["quantity", "value"],
                  [["ring_supply_a", f"{isf['supply_current']:.6g}"],
                   ["pump_set_supply_a", f"{found.pumps['supply']:.6g}"],
                   ["divider_supply_a", f"{divider:.6g}"], ["power_mw", f"{power_mw:.6g}"]])

    unlocked = [row for row in locks if row["lock"] is None]
    if not unlocked:
        figures_out.append(("lock_time_us", max(row["lock"] for row in locks) * 1e6))
    for name, value in figures_out:
        if not math.isfinite(value):
            raise spice.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")
    if unlocked:
        row = unlocked[0]
        raise spice.SimulationError(f"no lock within {ACQUIRE_LIMIT * 1e6:.0f} us of the release at "
                                    f"{row['target'] / 1e6:.0f} MHz, band {row['band']}, code {row['code']}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
