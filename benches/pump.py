import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import edges, hkmash, pumpmeas, ringmeas, spice  # noqa: E402

F_REF = 100e6
N_DIV = 7
IP_CODE = 5
MISMATCH_CODES = (1, 3, 5, 15)
SETTLE = 2.5e-6
RIPPLE_CYCLES = 20
STEP = 25e-12
SWEEP_STEP = 0.05
RAMP = 1e-6
RAMP_READ = 5e-6

# a tight reltol with a loose step cap resolves the detector edges and steps over the quiet part
# of each cycle, at a third of the cost of a fixed 25 ps cap
LOOP_MAX_STEP = 250e-12
LOOP_RELTOL = 2e-4

# A mismatch sample reads its spur with the divider held at cp_i's balance point, where the integer
# loop settles, in place of the whole loop. The servo that finds the point moves the divider only
# between 3.5 and 4.5 ns after each reference edge, clear of the detector's pulses and of div's fall.
# The filter settles (7 R_P C_P) before the read, and cp_i's charge over the read must be within
# BALANCE_TOLERANCE of its current.
BALANCE_SETTLE_CYCLES = 30
BALANCE_TOLERANCE = 0.5e-12
BALANCE_TRACK = (3.5e-9, 1e-9)
PRESET_RELEASE = 20e-9
BALANCE_GRID_STARTS = (0.4e-9, 0.8e-9)

# band 8 at vdda/2 runs near 400 MHz at ss and 925 MHz at ff
RING_BAND = 8
RING_SLOW = 450e6
RING_FAST = 1.0e9
RING_RETRIES = 2
RING_STEP = 0.05

# replay of the typical loop's detector sequence: band 11 at N = 6, F = 124, released at code 3
# after the calibration at code 5
REPLAY_N = 6
REPLAY_FRAC = 124
REPLAY_CODE = 3
REPLAY_WARM = 10
REPLAY_CYCLES = 40
REPLAY_STEP = 300e-12

# the run starts from its operating point with C_I on the preset, so nothing moves before the release
REPLAY_PRESET_RELEASE = 5e-9
REPLAY_START = REPLAY_PRESET_RELEASE + 50e-9
REPLAY_CODE_LEAD = 22e-9

# the replay charges need the tighter reltol once the step cap is loosened, because with the
# default reltol and a 100 ps cap the still run's charge moves by half
REPLAY_MAX_STEP = 100e-12
REPLAY_RELTOL = 1e-4

# calibration drive with the loop open: cal_up, then cal_dn, each long enough for R_P C_P and the
# filter reference to settle
CAL_START = 100e-9
CAL_WINDOW = 0.7e-6
CAL_READ = 50e-9
CAL_MAX_STEP = 1e-9


def fail(message):
    print(f"pump: {message}", file=sys.stderr)
    sys.exit(1)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def mismatch_deck(corner, codes):
    vdd = corner.vdd
    low, high = 0.4, vdd - 0.4
    points = int(round((high - low) / SWEEP_STEP))
    step = (high - low) / points
    lines = [
        corner.preamble("pump currents over the vint range"),
        "vdda vdda 0 {vdd}",
        "xbias vdda 0 ib_cpi ib_cpp ib_lpf bias",
        "vlpf ib_lpf vdda 0",
        "vup up 0 {vdd}",
        "vupb upb 0 0",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
    ]
    lines += [f"vip{bit} ip{bit} 0 0" for bit in range(4)]
    lines += [
        "vsweep sweep 0 {vdd/2}",
        "vmeasp sweep outp 0",
        "vmeasi sweep outi 0",
        "xcpi vdda 0 up upb dn dnb ib_cpi outi cp_i",
        "xcpp vdda 0 up upb dn dnb ib_cpp ip0 ip1 ip2 ip3 outp cp_p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in codes:
        for bit, value in enumerate(code_bits(code)):
            lines.append(f"alter vip{bit} dc={value * vdd:.4f}")
        for direction, levels in (("up", (vdd, 0, 0, vdd)), ("dn", (0, vdd, vdd, 0))):
            for source, level in zip(("vup", "vupb", "vdn", "vdnb"), levels):
                lines.append(f"alter {source} dc={level:.4f}")
            lines.append(f"dc vsweep {low:.4f} {high + step / 2:.4f} {step:.5f}")
            lines.append(f"wrdata sweep_{direction}_{code}.dat i(vmeasp) i(vmeasi)")
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ramp_deck(corner):
    bits = code_bits(IP_CODE)
    lines = [
        corner.preamble("cp_p currents with the supply at dc and ramped"),
        "vdc vdda_dc 0 {vdd}",
        f"vramp vdda_ramp 0 pwl(0 0 {RAMP:.4g} {{vdd}})",
    ]
    for supply in ("dc", "ramp"):
        rail = f"vdda_{supply}"
        code = " ".join(rail if bit else "0" for bit in bits)
        for direction, switches in (("up", (rail, "0", "0", rail)), ("dn", ("0", rail, rail, "0"))):
            name = f"{supply}_{direction}"
            lines += [
                f"xbias_{name} {rail} 0 ib_cpi_{name} ib_cpp_{name} ib_lpf_{name} bias",
                f"vlpf_{name} ib_lpf_{name} {rail} 0",
                f"vcpi_{name} ib_cpi_{name} {rail} 0",
                f"xcpp_{name} {rail} 0 {' '.join(switches)} ib_cpp_{name} {code} out_{name} cp_p",
                f"vout_{name} out_{name} 0 {{vdd/2}}",
            ]
    lines += [
        ".control",
        f"tran 5n {RAMP_READ:.4g} 0 20n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ramp.dat i(vout_dc_up) i(vout_dc_dn) i(vout_ramp_up) i(vout_ramp_dn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def detector_lines(corner, title, integral, release):
    """Bias, detector, both pumps and the filter at I_P code 5, C_I on its middle tap until release, and the
    reference."""
    bits = code_bits(IP_CODE)
    lines = [
        corner.preamble(title),
        f".param fref={F_REF:.6g}",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "xbias vdda 0 ib_cpi ib_cpp ib_lpf bias",
        "xpfd vddd 0 ref div vddd 0 0 up upb dn dnb upi upib dni dnib pfd",
        f"xcpi vdda 0 upi upib dni dnib ib_cpi {integral} cp_i",
        "xcpp vdda 0 up upb dn dnb ib_cpp ip0 ip1 ip2 ip3 vpf cp_p",
        "xlpf vdda 0 ib_lpf vint vpf vprop 0 pre_mid 0 lpf",
    ]
    lines += [f"vip{bit} ip{bit} 0 {{{bit_value}*vdd}}" for bit, bit_value in enumerate(bits)]
    lines += [
        "* vint starts on the middle tap, as after the band search",
        f"vpre pre_mid 0 pwl(0 {{vdd}} {release:.4g} {{vdd}} {release + 0.1e-9:.5g} 0)",
        "* reference with real edges behind a source resistance",
        "vref refsource 0 pulse(0 {vdd} 1n 80p 80p 4.92n {1/fref})",
        "rref refsource ref 50",
    ]
    return lines


def loop_deck(corner, kp, ki, settle=SETTLE):
    lines = detector_lines(corner, "pump closed loop in integer mode", "vint", 100e-9)
    lines += [
        f".param kp={kp:.6g} ki={ki:.6g} ndiv={N_DIV}",
        "* behavioural oscillator and divider: phase of div against ref, in cycles",
        "ce phase 0 1n",
        "re phase 0 1e12",
        "be 0 phase i = time > 0 ? 1n*((ndiv*fref + kp*(v(vprop) - vdd/2) + ki*(v(vint) - vdd/2))/ndiv - fref) : 0",
        "bdiv divsource 0 v = vdd/2*(1 + tanh(30*sin(6.283185307*(fref*(time - 1.04n) + v(phase)))))",
        "rdiv divsource div 50",
        f".options reltol={LOOP_RELTOL:.3g}",
        ".control",
        f"tran {STEP:.3g} {settle:.4g} {settle - (RIPPLE_CYCLES + 5) / F_REF:.4g} {LOOP_MAX_STEP:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.dat v(ref) v(div) v(vprop) v(vint)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def balance_deck(corner, current):
    """The loop deck with the oscillator replaced by a servo on cp_i alone: once a cycle, in the quiet
    window, the divider's lag steps against the charge that cp_i has delivered so far, by half the
    step that a pump of this current needs to balance. It ends half a cycle after its last reference
    edge."""
    stop = 1.04e-9 + (BALANCE_SETTLE_CYCLES + RIPPLE_CYCLES + 0.5) / F_REF
    track_start, track_width = BALANCE_TRACK
    lines = detector_lines(corner, "pump in integer mode at cp_i's balance point", "outi", PRESET_RELEASE)
    lines += [
        "vmeasi outi vint 0",
        "* cp_i's charge in fC, and its value held over each cycle's edges",
        "cq charge 0 1f",
        "rq charge 0 1e12",
        "bq 0 charge i = i(vmeasi)",
        "bcopy copy 0 v = v(charge)",
        f"vtrack track 0 pulse(0 1 {track_start:.4g} 0.1n 0.1n {track_width:.4g} {{1/fref}})",
        "strack copy held track 0 track",
        ".model track sw vt=0.5 vh=0 ron=1k roff=1e14",
        "ch held 0 1f",
        f".param servo={0.5 / current * 1e-15:.6g}",
        "bdiv divsource 0 v = vdd/2*(1 + tanh(30*sin(6.283185307*fref*(time - 1.04n + servo*v(held)))))",
        "rdiv divsource div 50",
    ]

    # the step control sees no edge on a B source, so a div edge that leads ref can fall inside one long step
    # and move with the grid. Breakpoints every 100 ps ahead of each ref edge give that span the same grid in
    # every cycle.
    for index, start in enumerate(BALANCE_GRID_STARTS):
        lines += [f"vgrid{index} grid{index} 0 pulse(0 1 {start:.4g} 100p 100p 100p {{1/fref}})",
                  f"rgrid{index} grid{index} 0 1k"]
    lines += [
        f".options reltol={LOOP_RELTOL:.3g}",
        ".control",
        f"tran {STEP:.3g} {stop:.6e} {stop - (RIPPLE_CYCLES + 1) / F_REF:.6e} {LOOP_MAX_STEP:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata balance.dat v(ref) v(div) v(vpf) v(vprop) v(vint) v(held)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def replay_errors(step):
    """Detector errors of the replay, one a reference cycle: the modulator's own divider phase
    less its mean over the counted cycles, plus the step on the counted cycles."""
    total = REPLAY_WARM + REPLAY_CYCLES
    # the first cycles after reset are not yet on the modulator's periodic pattern
    skip = hkmash.SETTLE
    y = hkmash.sequence(REPLAY_FRAC, skip + total)[skip:]
    period = 1 / (F_REF * (REPLAY_N + REPLAY_FRAC / hkmash.MODULUS))
    phase = hkmash.divider_phase(y, REPLAY_FRAC)[:total] * period
    phase -= phase[REPLAY_WARM:].mean()
    phase[REPLAY_WARM:] += step
    return phase


def replay_window():
    start = REPLAY_START + REPLAY_WARM / F_REF - 0.5 / F_REF
    return start, start + REPLAY_CYCLES / F_REF


def replay_deck(corner, name, step, code_before):
    """pfd, both pumps and the filter on transistors, fed the loop's detector sequence open-loop."""
    vdd = corner.vdd
    edge = 80e-12
    points = ["0 0"]
    for cycle, error in enumerate(replay_errors(step)):
        rise = REPLAY_START + cycle / F_REF + error
        fall = rise + 4e-9
        points.append(f"{rise - edge / 2:.6e} 0 {rise + edge / 2:.6e} {{vdd}} "
                      f"{fall - edge / 2:.6e} {{vdd}} {fall + edge / 2:.6e} 0")
    release = REPLAY_START + REPLAY_WARM / F_REF - REPLAY_CODE_LEAD
    start, end = replay_window()
    lines = [
        corner.preamble(f"pump replay of the loop's detector sequence, {step * 1e12:.0f} ps step"),
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "xbias vdda 0 ib_cpi ib_cpp ib_lpf bias",
        "xpfd vddd 0 ref div vddd 0 0 up upb dn dnb upi upib dni dnib pfd",
        "xcpi vdda 0 upi upib dni dnib ib_cpi outi cp_i",
        "vmeasi outi vint 0",
        "xcpp vdda 0 up upb dn dnb ib_cpp ip0 ip1 ip2 ip3 outp cp_p",
        "vmeasp outp vpf 0",
        "xlpf vdda 0 ib_lpf vint vpf vprop 0 pre_mid 0 lpf",
        f"vpre pre_mid 0 pwl(0 {{vdd}} {REPLAY_PRESET_RELEASE:.4g} {{vdd}} {REPLAY_PRESET_RELEASE + 0.1e-9:.4g} 0)",
        f"vref refsource 0 pulse(0 {{vdd}} {REPLAY_START - edge / 2:.6e} {edge:.3g} {edge:.3g} "
        f"{0.5 / F_REF - edge:.4g} {1 / F_REF:.4g})",
        "rref refsource ref 50",
        "vdiv divsource 0 pwl(" + "\n+ ".join(points) + ")",
        "rdiv divsource div 50",
    ]
    # the code moves from the calibration's to the loop's just before the release, as the sequencer does
    for bit, (before, after) in enumerate(zip(code_bits(code_before), code_bits(REPLAY_CODE))):
        lines.append(f"vip{bit} ip{bit} 0 pwl(0 {before * vdd:.4f} {release:.6e} {before * vdd:.4f} "
                     f"{release + 100e-12:.6e} {after * vdd:.4f})")
    lines += [
        f".options reltol={REPLAY_RELTOL:.3g}",
        ".control",
        f"tran 10p {end + 1e-9:.6e} 0 {REPLAY_MAX_STEP:.3g}",
        f"meas tran charge_p integ i(vmeasp) from={start:.6e} to={end:.6e}",
        f"meas tran charge_i integ i(vmeasi) from={start:.6e} to={end:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat v(ref) v(div)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def calibration_deck(corner):
    """pfd held open by loop_en, driving cp_p fully UP and then fully DN into the filter at code 5,
    with C_I on its preset and the reference and divider running."""
    bits = code_bits(IP_CODE)
    up_end = CAL_START + CAL_WINDOW
    dn_end = up_end + CAL_WINDOW
    lines = [
        corner.preamble("calibration drive of cp_p with the loop open"),
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "xbias vdda 0 ib_cpi ib_cpp ib_lpf bias",
        "xpfd vddd 0 ref div loop_en cal_up cal_dn up upb dn dnb upi upib dni dnib pfd",
        "xcpi vdda 0 upi upib dni dnib ib_cpi outi cp_i",
        "vmeasi outi vint 0",
        "xcpp vdda 0 up upb dn dnb ib_cpp ip0 ip1 ip2 ip3 outp cp_p",
        "vmeasp outp vpf 0",
        "xlpf vdda 0 ib_lpf vint vpf vprop 0 pre_mid 0 lpf",
        "vpre pre_mid 0 {vdd}",
        "vloop loop_en 0 0",
        f"vcalup cal_up 0 pwl(0 0 {CAL_START:.4e} 0 {CAL_START + 100e-12:.4e} {{vdd}} {up_end:.4e} {{vdd}} "
        f"{up_end + 100e-12:.4e} 0)",
        f"vcaldn cal_dn 0 pwl(0 0 {up_end + 100e-12:.4e} 0 {up_end + 200e-12:.4e} {{vdd}} {dn_end:.4e} {{vdd}} "
        f"{dn_end + 100e-12:.4e} 0)",
        "vref refsource 0 pulse(0 {vdd} 1n 80p 80p 4.92n 10n)",
        "rref refsource ref 50",
        "vdiv divsource 0 pulse(0 {vdd} 3n 80p 80p 4.92n 10n)",
        "rdiv divsource div 50",
    ]
    lines += [f"vip{bit} ip{bit} 0 {{{bit_value}*vdd}}" for bit, bit_value in enumerate(bits)]
    lines += [
        ".control",
        f"tran 50p {dn_end + 10e-9:.4e} 0 {CAL_MAX_STEP:.3g}",
        f"meas tran rest_v avg v(vpf) from={CAL_START - CAL_READ:.4e} to={CAL_START:.4e}",
        f"meas tran up_v avg v(vpf) from={up_end - CAL_READ:.4e} to={up_end:.4e}",
        f"meas tran dn_v avg v(vpf) from={dn_end - CAL_READ:.4e} to={dn_end:.4e}",
        f"meas tran up_i avg i(vmeasp) from={up_end - CAL_READ:.4e} to={up_end:.4e}",
        f"meas tran dn_i avg i(vmeasp) from={dn_end - CAL_READ:.4e} to={dn_end:.4e}",
        f"meas tran vref_up avg v(xlpf.vref) from={up_end - CAL_READ:.4e} to={up_end:.4e}",
        f"meas tran vref_dn avg v(xlpf.vref) from={dn_end - CAL_READ:.4e} to={dn_end:.4e}",
        f"meas tran integral_charge integ i(vmeasi) from={CAL_START:.4e} to={dn_end:.4e}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def calibration(corner, currents):
    """How far vpf moves each way from its rest under the calibration drive, against I_P R_P. I_P is
    the pump's current at vdda/2 from the sweep, and R_P is read from the same run, as the swing
    across it over the current that the pump delivers at the end of each window."""
    log = spice.run(corner.folder, "calibration", calibration_deck(corner))
    values = spice.measures(log, ["rest_v", "up_v", "dn_v", "up_i", "dn_i", "vref_up", "vref_dn",
                                  "integral_charge"])
    across = (values["up_v"] - values["vref_up"]) + (values["vref_dn"] - values["dn_v"])
    delivered = values["up_i"] - values["dn_i"]
    if not (values["up_i"] > 0 > values["dn_i"] and across > 0):
        raise pumpmeas.InputError("the calibration drive does not move vpf both ways")
    r_p = across / delivered
    rated_up, rated_dn = currents[IP_CODE]["p"]
    moved_up = values["up_v"] - values["rest_v"]
    moved_dn = values["rest_v"] - values["dn_v"]
    return {
        "cal_vpf_up_v": moved_up,
        "cal_vpf_dn_v": moved_dn,
        "cal_ip_rp_v": (rated_up + rated_dn) / 2 * r_p,
        "cal_swing_ratio_up": moved_up / (rated_up * r_p),
        "cal_swing_ratio_dn": moved_dn / (rated_dn * r_p),
        "cal_cp_i_charge_fc": values["integral_charge"] * 1e15,
    }


def ring_gains(folder, vdd):
    # no figure reads the centre frequency, so the four steps around it are run alone and the first
    # stands in for the centre
    around = ringmeas.gain_points(vdd / 2, vdd / 2, RING_STEP)[1:]

    # a ring slower than expected leaves too few cycles in the windows, so widen them and rerun
    slow = RING_SLOW
    for attempt in range(RING_RETRIES + 1):
        try:
            points = ringmeas.measure(RING_BAND, around, folder, name=f"gain{RING_BAND:02d}", slow=slow, fast=RING_FAST)
            _, k_integral, k_proportional = ringmeas.gains_from(points[:1] + points, RING_STEP)
            break
        except ringmeas.TooFewCycles as error:
            if attempt == RING_RETRIES:
                fail(f"ring8 gain: {error}")
            slow /= 2
        except ringmeas.MeasureError as error:
            fail(f"ring8 gain: {error}")
    if not (k_integral > 0 and k_proportional > 0):
        fail(f"ring8 gain is not positive: K_I {k_integral:.4g}, K_P {k_proportional:.4g} Hz/V")
    return k_proportional, k_integral


def sweep_currents(corner):
    """Worst UP/DN mismatch of cp_p over the vint range and codes, and the currents of both pumps at
    vdda/2 by code. cp_i's matching is judged by its own deck, benches/pump_match.sp."""
    spice.run(corner.folder, "sweep", mismatch_deck(corner, MISMATCH_CODES),
              outputs=[f"sweep_{direction}_{code}.dat" for code in MISMATCH_CODES for direction in ("up", "dn")])
    worst_p = 0.0
    currents = {}
    for code in MISMATCH_CODES:
        tables = {direction: spice.read_table(corner.folder / f"sweep_{direction}_{code}.dat",
                                              ["i(vmeasp)", "i(vmeasi)"])
                  for direction in ("up", "dn")}
        # the first column is the swept voltage
        voltage = next(iter(tables["up"].values()))
        if voltage[0] > 0.4 + 1e-3 or voltage[-1] < corner.vdd - 0.4 - 1e-3:
            raise pumpmeas.InputError(f"code {code}: sweep covers {voltage[0]:.3f} to {voltage[-1]:.3f} V only")
        up, down = tables["up"], tables["dn"]
        worst_p = max(worst_p, pumpmeas.mismatch_pct(up["i(vmeasp)"], down["i(vmeasp)"]))
        middle = int(np.argmin(np.abs(voltage - corner.vdd / 2)))
        currents[code] = {
            "p": (abs(up["i(vmeasp)"][middle]), abs(down["i(vmeasp)"][middle])),
            "i": (abs(up["i(vmeasi)"][middle]), abs(down["i(vmeasi)"][middle])),
        }
    return worst_p, currents


def ramp_mismatch(corner):
    spice.run(corner.folder, "ramp", ramp_deck(corner), outputs=["ramp.dat"])
    table = spice.read_table(corner.folder / "ramp.dat")
    time = table["time"]
    window = time >= RAMP_READ - 1e-6
    if window.sum() < 2:
        raise pumpmeas.InputError("ramp.dat: too few points in the last microsecond")
    span = time[window]
    average = [float(np.sum(np.diff(span) * (current[window][1:] + current[window][:-1])) / 2 / np.ptp(span))
               for current in (table["i(vout_dc_up)"], table["i(vout_dc_dn)"],
                               table["i(vout_ramp_up)"], table["i(vout_ramp_dn)"])]
    return 100 * max(abs(average[2] / average[0] - 1), abs(average[3] / average[1] - 1))


def ripple(table):
    """First harmonics of vprop and vint over the last RIPPLE_CYCLES cycles of a table."""
    return tuple(pumpmeas.first_harmonic(table["time"], table[node], F_REF, RIPPLE_CYCLES)
                 for node in ("v(vprop)", "v(vint)"))


def spur(kp, ki, vprop, vint):
    return {"ref_spur_dbc": pumpmeas.spur_dbc(kp, vprop, ki, vint, F_REF), "vprop_ripple_uv": abs(vprop) * 1e6}


def locked_loop(corner, kp, ki, settle=SETTLE):
    spice.run(corner.folder, "loop", loop_deck(corner, kp, ki, settle), outputs=["loop.dat"])
    table = spice.read_table(corner.folder / "loop.dat", ["v(ref)", "v(div)", "v(vprop)", "v(vint)"])
    offset = pumpmeas.static_offset(edges.edges(table["time"], table["v(ref)"], corner.vdd / 2),
                                    edges.edges(table["time"], table["v(div)"], corner.vdd / 2), 1 / F_REF)
    figures = spur(kp, ki, *ripple(table))
    figures.update({
        "static_offset_ps": offset * 1e12,
        "vint_lock_v": float(table["v(vint)"].mean()),
        "vprop_lock_v": float(table["v(vprop)"].mean()),
    })
    return figures


def balanced_ripple(corner, kp, ki, currents):
    """Spur at cp_i's balance point, where the integer loop settles, from the servo run."""
    current = float(np.mean(currents[IP_CODE]["i"]))
    spice.run(corner.folder, "balance", balance_deck(corner, current), outputs=["balance.dat"])
    table = spice.read_table(corner.folder / "balance.dat", ["v(ref)", "v(div)", "v(vprop)", "v(vint)", "v(held)"])
    offset = pumpmeas.static_offset(edges.edges(table["time"], table["v(ref)"], corner.vdd / 2),
                                    edges.edges(table["time"], table["v(div)"], corner.vdd / 2), 1 / F_REF)

    # the servo's own charge over the read, since a measure of the pump's spiky current on the
    # stored points reads a hundred times more
    held = table["v(held)"]
    charge = (held[-1] - held[0]) * 1e-15 / RIPPLE_CYCLES
    if abs(charge) > current * BALANCE_TOLERANCE:
        raise pumpmeas.InputError(f"cp_i still delivers {charge * 1e15:.5f} fC a cycle at {offset * 1e12:.1f} ps, "
                                  "off its balance point")
    figures = spur(kp, ki, *ripple(table))
    figures["balance_offset_ps"] = offset * 1e12
    return figures


def replay(corner, currents):
    """Charge of each pump for the step, against I times the added phase error. The still run keeps
    the loop's code throughout, the step run switches it from the calibration's just before the
    step, so what the code switch leaves behind counts against the step."""
    start, end = replay_window()
    charges, errors = {}, {}
    for name, step, code_before in (("replay_still", 0.0, REPLAY_CODE), ("replay_step", REPLAY_STEP, IP_CODE)):
        log = spice.run(corner.folder, name, replay_deck(corner, name, step, code_before), outputs=[f"{name}.dat"])
        charges[name] = spice.measures(log, ["charge_p", "charge_i"])
        table = spice.read_table(corner.folder / f"{name}.dat", ["v(ref)", "v(div)"])
        level = corner.vdd / 2
        errors[name] = pumpmeas.phase_errors(edges.edges(table["time"], table["v(ref)"], level),
                                             edges.edges(table["time"], table["v(div)"], level), start, end,
                                             1 / F_REF)
    if errors["replay_step"].size != REPLAY_CYCLES or errors["replay_still"].size != REPLAY_CYCLES:
        raise pumpmeas.InputError(f"replay window holds {errors['replay_step'].size} detector cycles, "
                                  f"{REPLAY_CYCLES} expected")
    figures = {}
    for pump in ("p", "i"):
        current = float(np.mean(currents[REPLAY_CODE][pump]))
        figures[f"replay_charge_ratio_{pump}"] = pumpmeas.charge_ratio(
            charges["replay_step"][f"charge_{pump}"], charges["replay_still"][f"charge_{pump}"], current,
            errors["replay_step"], errors["replay_still"])
        figures[f"replay_still_charge_fc_{pump}"] = charges["replay_still"][f"charge_{pump}"] / REPLAY_CYCLES * 1e15
    return figures


def main():
    parser = argparse.ArgumentParser(description="pump bench")
    parser.add_argument("--compare", type=float, metavar="SECONDS",
                        help="run the integer loop this long and the balance point, and print both")
    options = parser.parse_args()
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    try:
        corner = spice.corner()
        kp, ki = ring_gains(str(corner.folder), corner.vdd)
        worst_p, currents = sweep_currents(corner)
        figures = {
            "cp_p_mismatch_pct": worst_p,
            "ip_code5_ua": currents[5]["p"][0] * 1e6,
            "ii_ua": currents[5]["i"][0] * 1e6,
            "kp_mhz_per_v": kp / 1e6,
            "ki_mhz_per_v": ki / 1e6,
        }

        # the agreement run: the integer loop run long enough to settle, beside the balance point
        if options.compare:
            balance = balanced_ripple(corner, kp, ki, currents)
            loop = locked_loop(corner, kp, ki, options.compare)
            figures.update({f"loop_{name}": value for name, value in loop.items()})
            figures.update({f"balance_{name}": value for name, value in balance.items()})
            figures["ref_spur_dbc"] = balance["ref_spur_dbc"]

        # a mismatch sample reads the spur at the balance point and leaves out the supply ramp,
        # calibration and replay cases, which no sampled row reads
        elif sample:
            figures.update(balanced_ripple(corner, kp, ki, currents))
        else:
            figures.update(locked_loop(corner, kp, ki))
            figures["ramp_mismatch_pct"] = ramp_mismatch(corner)
            figures.update(calibration(corner, currents))
            figures.update(replay(corner, currents))
    except (spice.SimulationError, pumpmeas.InputError) as error:
        fail(str(error))

    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
