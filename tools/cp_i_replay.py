"""Replay of a loop bench run's detector edges into pfd and cp_i alone, with vint held at the run's own
value at the release, to show whether cp_i's net charge over the run's ten counted cycles comes from the
pump or from the loop around it."""

import argparse
import os
import sys
import textwrap

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402
from tools import edges, loopmeas, spice  # noqa: E402

EDGE = 80e-12
LEAD = 1e-9
MAX_STEP = 20e-12
RELTOL = 3e-5
CYCLES = loop.SHORT_CYCLES


def square_wave(time, wave, vdd, start):
    """PWL points of a rail-to-rail copy of wave, with EDGE-long edges at its vdd/2 crossings after start."""
    rises = edges.edges(time, wave, vdd / 2, rising=True)
    falls = edges.edges(time, wave, vdd / 2, rising=False)
    crossings = sorted([(moment, 1) for moment in rises if moment > start]
                       + [(moment, 0) for moment in falls if moment > start])
    if not crossings:
        raise loopmeas.InputError("no edge to replay")
    level = 1 - crossings[0][1]
    points = [f"0 {level * vdd:.4g}"]
    for moment, high in crossings:
        shifted = moment - start + LEAD
        points.append(f"{shifted - EDGE / 2:.6e} {(1 - high) * vdd:.4g} {shifted + EDGE / 2:.6e} {high * vdd:.4g}")
    return "pwl(" + "\n+ ".join(points) + ")"


def loop_start(folder):
    """.ic words for cp_i and the bias block at the values that the loop deck starts them from."""
    table = spice.read_table(os.path.join(folder, "loop_op.dat"))
    words = []
    for name, values in table.items():
        if "#" in name:
            continue
        for prefix, local in (("xip.xcp_i.", "xcpi."), ("xip.xbias.", "xbias.")):
            if name.startswith(prefix):
                words.append(f"v({local}{name[len(prefix):]})={values[0]:.6g}")
        if name == "xip.ib_cpi":
            words.append(f"v(ib_cpi)={values[0]:.6g}")
    if not any(word.startswith("v(xcpi.dum)") for word in words):
        raise loopmeas.InputError("the loop's operating point holds no cp_i node")
    return ".ic " + "\n+ ".join(textwrap.wrap(" ".join(words), 100))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="corner folder of a loop bench run (spec/loop/CORNER)")
    parser.add_argument("--cells", help="cell netlists to replay into (default: the run's own)")
    parser.add_argument("--start", choices=("loop", "own"), default="loop",
                        help="cp_i and bias from the loop deck's starting values, or from their own operating point")
    parser.add_argument("--from", dest="begin", type=float, default=None,
                        help="replay from this time of the run (s; default 0 with --start loop, else 20 ns before the release)")
    parser.add_argument("--current", type=float, default=2.4e-6, help="pump current of the linear figure (A)")
    parser.add_argument("--out", required=True, help="folder for the deck and its results")
    options = parser.parse_args()

    run = os.path.abspath(options.run)
    out = os.path.abspath(options.out)
    os.makedirs(out, exist_ok=True)
    cells = os.path.abspath(options.cells) if options.cells else os.path.join(run, "cells.spice")
    try:
        parameters = loopmeas.read_parameters(os.path.join(run, "loop.par"), window=False)
        waves = loopmeas.read_waveforms(os.path.join(run, "loop.dat"))
        vdd = parameters["vdd"]
        time = waves["time"]
        release = loop.release_time(waves, vdd)
        after, _ = loop.corrected_response(parameters, waves, release)
        if after.size <= CYCLES:
            raise loopmeas.InputError("fewer than ten counted cycles in the run")
        end = after[CYCLES]
        vint = float(np.interp(release, time, waves["vint"]))
        begin = options.begin if options.begin is not None else (0.0 if options.start == "loop" else release - 20e-9)
        start = loop_start(run) if options.start == "loop" else ""
    except (loopmeas.InputError, spice.SimulationError, loop.BenchError) as error:
        print(f"cp_i replay: {error}", file=sys.stderr)
        return 1

    shift = begin - LEAD
    lines = [
        "cp_i replay of a loop run's detector edges",
        f".include {os.path.join(run, 'header.spice')}",
        f".include {cells}",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "xbias vdda 0 ib_cpi ib_cpp ib_lpf bias",
        "xpfd vddd 0 ref div loop_en 0 0 up upb dn dnb upi upib dni dnib pfd",
        "xcpi vdda 0 upi upib dni dnib ib_cpi outi cp_i",
        "vmeasi outi vint 0",
        f"vvint vint 0 {vint:.6f}",
        f"ven loop_en 0 pwl(0 0 {release - shift - 50e-12:.6e} 0 {release - shift + 50e-12:.6e} {{vdd}})",
        "vref ref_source 0 " + square_wave(time, waves["ref"], vdd, begin),
        "rref ref_source ref 50",
        "vdiv div_source 0 " + square_wave(time, waves["div"], vdd, begin),
        "rdiv div_source div 50",
        start,
        f".options method=trap reltol={RELTOL:g}",
        ".control",
        "set num_threads=1",
        f"tran 10p {end - shift + 2e-9:.6e} 0 {MAX_STEP:g}",
        f"meas tran charge integ i(vmeasi) from={release - shift:.6e} to={end - shift:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata replay.dat v(ref) v(div) i(vmeasi) v(xcpi.dum) v(xcpi.vbn)",
        ".endc",
        ".end",
        "",
    ]
    with open(os.path.join(out, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    try:
        log = spice.run(out, "replay", "\n".join(lines), outputs=("replay.dat",))
        charge = spice.measures(log, ["charge"])["charge"]
        table = spice.read_table(os.path.join(out, "replay.dat"))
    except spice.SimulationError as error:
        print(f"cp_i replay: {error}", file=sys.stderr)
        return 1

    # each counted cycle's error and charge, half a period either side of its reference edge
    moments = table["time"]
    reference = loopmeas.rising_edges(moments, table["v(ref)"], vdd)
    divider = loopmeas.rising_edges(moments, table["v(div)"], vdd)
    counted = reference[(reference > release - shift) & (reference < end - shift - 1e-9)][:CYCLES]
    errors = np.array([divider[np.abs(divider - edge).argmin()] - edge for edge in counted])
    charges = np.array([loopmeas.net_charge(moments, table["i(vmeasi)"], edge - 0.5 / loop.F_REF, edge + 0.5 / loop.F_REF)
                        for edge in counted])
    for edge, error, cycle_charge in zip(counted, errors, charges):
        dummy = np.interp(edge, moments, table["v(xcpi.dum)"]) - vint
        bias = np.interp(edge, moments, table["v(xcpi.vbn)"])
        print(f"cycle at {(edge + shift) * 1e9:.3f} ns: error {error * 1e12:.1f} ps, charge {cycle_charge * 1e15:.3f} fC, "
              f"dum - vint {dummy * 1e3:+.1f} mV, vbn {bias:.4f} V")
    gain, offset = np.polyfit(errors, charges, 1)
    print(f"vint_v = {vint:.4f}")
    print(f"charge_fc = {charge * 1e15:.3f}")
    print(f"error_sum_ps = {errors.sum() * 1e12:.1f}")
    print(f"linear_fc = {options.current * errors.sum() * 1e15:.3f}")
    print(f"cycle_gain_ua = {gain * 1e6:.3f}")
    print(f"cycle_charge_at_zero_fc = {offset * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
