"""Closed-loop bench: the whole IP on transistors with the logic co-simulated, released by the sequencer's
preset mode with a 300 ps reference phase step, after presets taken from this corner's own ring and block
runs. It runs ten reference cycles after the step; --whole runs on until the lock flag has risen and the
last 0.5 us has settled."""

import argparse
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
import textwrap
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import measure as model_measure  # noqa: E402
from model.blocks import filter_response  # noqa: E402
from model.loop import driven_response, fit_transimpedance  # noqa: E402
from tools import edges, hkmash, loopmeas, ringmeas, spice  # noqa: E402

TEMPLATE = os.path.join(ROOT, "benches", "loop.sp")

F_REF = 100e6
N_INT = 7
FRAC = 37
TARGET = (N_INT + FRAC / hkmash.MODULUS) * F_REF

# register port
REGISTER = {"ctrl": 0, "nint": 1, "frac": 2, "band": 3, "ip": 4}
ENABLE, FRAC_EN, PRESET, START = 1, 2, 4, 8

# Reference. The writes and the first 24 cycles of the sequencer's preset hold run at FAST_PERIOD, which
# shortens the part of the run before the release, where the preset switch pulls C_I toward V_mid. The
# last 8, from the modulator's start, leave time for four divider cycles at D = 4 and one at N + y
# before loop_en rises.
RESET_RELEASE = 1.1e-9
FIRST_EDGE = 2e-9
FIRST_WRITE = 3
FAST_PERIOD = 0.5e-9
LEAD_PERIOD = 4.5e-9
START_TO_MODULATOR = 25
START_TO_RELEASE = 33
EDGE = 100e-12
HIGH_MAX = 4.9e-9

# run
PHASE_STEP = 300e-12
SHORT_CYCLES = 10
# whole run: reference cycles after the step of each try, the second made only where the first does not
# show the flag risen before the last WHOLE_SPAN and every 8-cycle mean error within it inside 200 ps
WHOLE_CYCLES = (400, 700)
WHOLE_SPAN = 0.5e-6
TIME_STEP = 27e-12
ALIGN_AFTER = 22e-9
HELD_AFTER = 2e-9
ALIGN_GUESS = 16e-9
DETECTOR_READY = 0.5e-9
QUIET_TIME = 4e-9
HELD_SPAN = 40e-9

# C_I is moved once by the curve's slope when the held oscillator misses the target by more than this
PRESET_TOLERANCE = 50e-6

# the pumps' balance point is read only over a run this long, since the first cycles carry their start
BALANCE_CYCLES = 100

PUMPS = ("xcp_i", "xcp_p")


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"loop: {message}", file=sys.stderr)


# presets

def choose_band(corner):
    """The band that the logic's search leaves for the target."""
    return model_measure.held_search(corner, TARGET, "loop_ring")[0]


def presets(corner):
    """Band, calibrated I_P code and lock voltage at the target, with the block figures behind them."""
    band = choose_band(corner)
    found = model_measure.measure_blocks(corner, bands=[band])
    code = model_measure.calibrated_code(found, band, TARGET)
    vint = found.curves[band].lock(TARGET, found.vref)
    if vint is None:
        raise BenchError(f"band {band} does not reach {TARGET / 1e6:.2f} MHz")
    model_measure.measure_offsets(corner, found, band, TARGET, code)
    return found, band, code, vint


# stimulus

def reference_rises(aligned=None, cycles=0, hold=None):
    """Rising reference edges: writes and hold (or the hold edges given), then from aligned on at the
    reference rate."""
    if hold is not None:
        return list(hold) + ([aligned + k / F_REF for k in range(cycles + 1)] if aligned is not None else [])
    start = FIRST_WRITE + len(REGISTER) - 1
    rises = [FIRST_EDGE + k * FAST_PERIOD for k in range(start + START_TO_MODULATOR + 1)]
    while len(rises) <= start + START_TO_RELEASE:
        rises.append(rises[-1] + LEAD_PERIOD)
    if aligned is not None:
        rises += [aligned + k / F_REF for k in range(cycles + 1)]
    return rises


def reference_pwl(rises, vdd):
    points = [(0.0, 0.0)]
    for index, rise in enumerate(rises):
        gap = rises[index + 1] - rise if index + 1 < len(rises) else FAST_PERIOD
        high = min(gap / 2, HIGH_MAX) - EDGE
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + EDGE + high, vdd), (rise + 2 * EDGE + high, 0.0)]
    return pwl(points)


def pwl(points):
    words = [f"{t:.6g} {v:.6g}" for t, v in points]
    return "pwl(" + "\n+ ".join(textwrap.wrap(" ".join(words), 100)) + ")"


def register_writes(band, code):
    writes = [("ip", code), ("nint", N_INT), ("frac", FRAC), ("band", band),
              ("ctrl", ENABLE | FRAC_EN | PRESET | START)]
    return [(FIRST_WRITE + index, REGISTER[name], value) for index, (name, value) in enumerate(writes)]


def port_sources(rises, writes, vdd):
    """rst_n and the register port as PWL sources, each write held from the falling edge before its
    reference edge to the one after."""
    signals = {"reg_we": []}
    signals.update({f"reg_addr{bit}": [] for bit in range(4)})
    signals.update({f"reg_wdata{bit}": [] for bit in range(8)})
    for edge, address, data in writes:
        begin = round(rises[edge] - FAST_PERIOD / 2, 15)
        end = round(rises[edge] + FAST_PERIOD / 2, 15)
        signals["reg_we"].append((begin, end, 1))
        for bit in range(4):
            signals[f"reg_addr{bit}"].append((begin, end, (address >> bit) & 1))
        for bit in range(8):
            signals[f"reg_wdata{bit}"].append((begin, end, (data >> bit) & 1))

    lines = [f"vrst rst_n 0 {pwl([(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + EDGE, vdd)])}"]
    for name, spans in signals.items():
        # back-to-back writes share their boundary, where the later one's value holds
        changes = {end: 0 for _, end, _ in spans}
        changes.update({begin: value for begin, _, value in spans})
        points = [(0.0, 0.0)]
        level = 0
        for moment in sorted(changes):
            if changes[moment] != level:
                points += [(moment, level * vdd), (moment + EDGE, changes[moment] * vdd)]
                level = changes[moment]
        source = pwl(points) if len(points) > 1 else "0"
        lines.append(f"v{name} {name} 0 {source}")
    return "\n".join(lines)


# deck

def subckt(text, name):
    """Ports and device lines of one subcircuit in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", joined,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no subcircuit {name} in the cell netlist")
    ports = [word for word in match.group(1).split() if "=" not in word]
    return ports, match.group(2).splitlines()


def pump_probes(netlist_text):
    """Drain currents whose sum is each pump's current into its output, as (vector, sign) pairs.

    ngspice gives an NMOS id as the current into its drain and a PMOS id as the current out of it, so an
    NMOS with its drain on the output delivers -id there and a PMOS +id, and the signs swap for a source.
    """
    instances = {"xcp_i": "cp_i", "xcp_p": "cp_p"}
    probes = {}
    for instance, cell in instances.items():
        ports, lines = subckt(netlist_text, cell)
        out = ports[-1].lower()
        found = []
        for line in lines:
            words = line.split()
            if len(words) < 6 or not words[0].lower().startswith("x") or "fet" not in words[5].lower():
                continue
            drain, source = words[1].lower(), words[3].lower()
            if (drain == out) == (source == out):
                continue
            vector = f"@m.xip.{instance}.{words[0].lower()}.m{words[5].lower()}[id]"
            sign = 1 if "pfet" in words[5].lower() else -1
            found.append((vector, sign if drain == out else -sign))
        if not found:
            raise BenchError(f"no transistor of {cell} reaches its output {out}")
        probes[instance] = found
    return probes


def open_top(folder):
    """The IP top for the operating point: the logic's bridges, d_cosim and ring8 taken out, and every
    net that they drive held at 0 V, which is where the logic's outputs sit at the operating point."""
    with open(os.path.join(ROOT, "spice", "gonlane.spice")) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    driven = []
    ring = []
    kept = []
    for line in text.splitlines():
        if line.startswith("alogic_out"):
            driven = re.findall(r"\[([^\]]*)\]", line)[1].split()
        if line.startswith("xring "):
            ring = [net for net in line.split()[1:-1] if net.startswith("ph") or net == "fvco"]
        elif not line.startswith(("alogic", ".model logic")):
            kept.append(line)
    if not driven or not ring or ".ends" not in kept:
        raise BenchError("the IP top has no logic output bridge or no ring8")
    ends = kept.index(".ends")
    kept[ends:ends] = [f"vheld_{net} {net} vss 0" for net in driven + ring]
    path = os.path.join(folder, "loop_op_top.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return path, driven


def ring_state(corner, vint, vprop):
    """Every node of ring8 and the lane samplers at an operating point with r0 high and r4 low, named
    as in the loop deck. The ring alone converges where the whole IP does not."""
    vdd = corner.vdd
    phases = " ".join(f"ph{index}" for index in range(8))
    lines = [
        "ring8 operating point for the loop bench",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "vdda vdda 0 {vdd}",
        "vlane vlane 0 {vdd}",
        f"vint vint 0 {vint:.6g}",
        f"vprop vprop 0 {vprop:.6g}",
        f"xring vdda 0 vint vprop 0 0 0 0 {phases} fvco ring8",
    ]
    lines += [f"xs{index} vlane 0 ph{index} lane_sampler" for index in range(8)]
    lines += [
        f".ic v(xring.r0)={vdd} v(xring.r4)=0",
        ".options method=trap",
        ".tran 1p 2p",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop_ring_op.dat all",
        ".endc",
        ".end",
    ]
    spice.run(corner.folder, "loop_ring_op", "\n".join(lines) + "\n", outputs=("loop_ring_op.dat",))
    table = spice.read_table(os.path.join(corner.folder, "loop_ring_op.dat"))
    state = {}
    for name, values in table.items():
        if "#" in name:
            continue
        if name.startswith("xring.") or name == "fvco":
            state[f"xip.{name}"] = values[0]
        elif name.startswith(("xs", "ph")):
            state[name] = values[0]
    return state


def starting_state(corner, driven, vint, fixed):
    """.ic lines for every node of the IP and the lane samplers: the ring's from its own operating point,
    the rest from that of the deck without the logic and the ring, and the nodes in fixed their own."""
    table = spice.read_table(os.path.join(corner.folder, "loop_op.dat"))
    skipped = {f"xip.{net}" for net in driven} | {"xip.fvco"}
    values = {name: table[name][0] for name in table
              if name.startswith("xip.") and "#" not in name and name not in skipped
              and not name.startswith("xip.xring.")}
    if len(values) < 100 or "xip.vprop" not in values:
        raise BenchError(f"the operating point run gave only {len(values)} nodes")
    values.update(ring_state(corner, vint, values["xip.vprop"]))
    values.update(fixed)
    words = [f"v({name})={value:.6g}" for name, value in values.items()]
    return ".ic " + "\n+ ".join(textwrap.wrap(" ".join(words), 100))


def deck(corner, rises, writes, stage, t_end, initial="", probes=None, step=TIME_STEP):
    with open(TEMPLATE) as handle:
        text = handle.read()
    if stage == "op":
        save = ""
        uic = ""
        write = "wrdata loop_op.dat all"
    else:
        names = ["v(ref_clk)", "v(xip.div)", "v(xip.fvco)", "v(locked)", "v(xip.vint)", "v(xip.vprop)",
                 "v(xip.loop_en)", "v(vdda)", "v(vddd)", "i(vdda)", "i(vddd)"] + [f"v(xip.d{bit})" for bit in range(4)]
        lets = ["let ref = v(ref_clk)", "let div = v(xip.div)", "let fvco = v(xip.fvco)",
                "let locked = v(locked)", "let vint = v(xip.vint)", "let vprop = v(xip.vprop)",
                "let loop_en = v(xip.loop_en)", "let power = -(v(vdda)*i(vdda) + v(vddd)*i(vddd))"]
        lets += [f"let d{bit} = v(xip.d{bit})" for bit in range(4)]
        columns = ["ref", "div", "d0", "d1", "d2", "d3", "fvco", "power", "locked", "vint", "vprop",
                   "loop_en"]
        for instance, pairs in probes.items():
            names += [vector for vector, _ in pairs]
            terms = " ".join(f"{'+' if sign > 0 else '-'} {vector}" for vector, sign in pairs)
            lets.append(f"let i_{instance[1:]} = 0 {terms}")
            columns.append(f"i_{instance[1:]}")
        save = ".save " + "\n+ ".join(textwrap.wrap(" ".join(names), 100))
        uic = ""
        write = "\n".join(lets) + f"\nwrdata {stage}.dat " + " ".join(columns)

    vdd = corner.vdd
    fills = {"HEADER": str(corner.header), "NETLIST": str(corner.netlist), "ROOT": ROOT,
             "REFERENCE": reference_pwl(rises, vdd), "PORT": port_sources(rises, writes, vdd),
             "INITIAL": initial, "SAVE": save, "STEP": f"{step:.6g}", "T_END": f"{seconds(t_end)}{uic}",
             "WRITE": write}
    for key, value in fills.items():
        text = text.replace(f"@{key}@", value)
    if stage == "op":
        text = text.replace(f"{ROOT}/spice/gonlane.spice", open_top(corner.folder)[0])
        text = re.sub(r"^\.model gonlane_logic .*\n", "", text, flags=re.MULTILINE)
    if "@" in re.sub(r"@m\.\S+\[id\]", "", text):
        raise BenchError("the deck template has an unfilled field")
    return text


def seconds(value):
    """A time as the deck's stop and loop.par both write it. They must agree to well under the
    measurement's 1 ps end tolerance, and six digits of a 6 us stop are 10 ps."""
    return f"{value:.9g}"


def write_parameters(path, vdd, t_step, t_end):
    with open(path, "w") as handle:
        handle.write(f"vdd = {vdd}\nf_ref = {F_REF:.6g}\nn_int = {N_INT}\nfrac = {FRAC}\nfrac_en = 1\n"
                     f"t_step = {seconds(t_step)}\nt_end = {seconds(t_end)}\n")


def simulate(corner, name, text, output):
    began = time.monotonic()
    log_text = spice.run(corner.folder, name, text, outputs=(output,))
    log(f"{name} took {(time.monotonic() - began) / 60:.1f} minutes")
    return log_text


# alignment and figures

def release_time(waves, vdd):
    rises = edges.edges(waves["time"], waves["loop_en"], vdd / 2)
    if rises.size != 1:
        raise BenchError(f"loop_en rose {rises.size} times, not once")
    return float(rises[0])


def held_frequency(waves, vdd):
    """Release time and the oscillator's frequency over the last HELD_SPAN of the hold."""
    release = release_time(waves, vdd)
    vco = loopmeas.rising_edges(waves["time"], waves["fvco"], vdd)
    return release, loopmeas.fitted_frequency(vco, release - HELD_SPAN, release)


class Retime(Exception):
    """The first divider edge after the release comes too soon for a reference edge to lead it."""

    def __init__(self, delay):
        super().__init__(f"release moved by {delay * 1e9:.2f} ns")
        self.delay = delay


def alignment(folder, vdd, rises):
    """Release time, start of the aligned reference edge, the corrected divider edge it leads by the
    phase step, the oscillator's frequency and vint just before the release, from the run that stops
    just after the release. The aligned divider edge is the first that the detector sees."""
    parameters = loopmeas.read_parameters(os.path.join(folder, "loop_align.par"), window=False)
    waves = loopmeas.read_waveforms(os.path.join(folder, "loop_align.dat"))
    release, frequency = held_frequency(waves, vdd)
    divider = loopmeas.rising_edges(waves["time"], waves["div"], vdd)
    vco = loopmeas.rising_edges(waves["time"], waves["fvco"], vdd)

    # the reference's crossing lags its source's edge by the edge and the 50 ohm
    reference = loopmeas.rising_edges(waves["time"], waves["ref"], vdd)
    lag = float(reference[np.abs(reference - rises[-1]).argmin()] - rises[-1])
    if not 0 < lag < 0.5e-9:
        raise BenchError(f"the reference crosses {lag * 1e12:.0f} ps after its source's edge")

    # A divider edge too close after the release is not seen by the detector but is counted in the
    # modulator's phase, so the release moves past it.
    early = divider[(divider > release) & (divider <= release + DETECTOR_READY)]
    if early.size:
        raise Retime(early[-1] + DETECTOR_READY - release)

    phase, _ = loopmeas.modulator_phase(parameters, waves, divider, vco, release)
    following = np.flatnonzero(divider > release + DETECTOR_READY)
    if following.size == 0 or divider[following[0]] > rises[-1] + ALIGN_GUESS:
        raise BenchError("no divider edge after the release in the alignment run")
    index = int(following[0])
    if math.isnan(phase[index]):
        raise BenchError("the modulator phase is unknown after the release")
    meet = divider[index] - phase[index] / frequency
    aligned = meet - PHASE_STEP - lag
    # the first detector edge comes QUIET_TIME or more after the release, as in every recorded run
    if min(aligned, divider[index]) < max(release + QUIET_TIME, rises[-1] + FAST_PERIOD):
        raise Retime(divider[index] + DETECTOR_READY - release)
    vint = float(waves["vint"][np.searchsorted(waves["time"], release)])
    return release, aligned, meet, frequency, vint


def corrected_response(parameters, waves, release):
    """Reference edges after the step and the detector error at each less the modulator's phase."""
    vdd = parameters["vdd"]
    time = waves["time"]
    reference = loopmeas.rising_edges(time, waves["ref"], vdd)
    divider = loopmeas.rising_edges(time, waves["div"], vdd)
    vco = loopmeas.rising_edges(time, waves["fvco"], vdd)
    phase, _ = loopmeas.modulator_phase(parameters, waves, divider, vco, release)
    after_release = vco[vco > release]
    if after_release.size < 10:
        raise BenchError("too few oscillator edges after the release")
    period = (after_release[-1] - after_release[0]) / (after_release.size - 1)
    return loopmeas.step_response(parameters, reference, divider, phase * period, time[-1])


def revision():
    """The checkout's commit, marked where files differ from it."""
    try:
        commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{commit} with local changes" if changed else commit


def model_error(found, band, code, times, errors, frequency_error):
    """The model, with the filter's measured transimpedance, released from rest with the run's held
    frequency error and driven by the run's own modulator sequence, against the run: the larger of the
    corrected error's and the frequency deviation's largest difference, each in % of the run's own peak.
    The compared cycles and the model loop go to model_cycles.txt in the run folder."""
    corner = spice.corner()
    folder = corner.folder
    parameters = loopmeas.read_parameters(os.path.join(folder, "loop.par"), window=False)
    waves = loopmeas.read_waveforms(os.path.join(folder, "loop.dat"))
    release = release_time(waves, parameters["vdd"])
    after, _ = corrected_response(parameters, waves, release)
    if after.size != times.size or not np.allclose(after - after[0], times, rtol=0, atol=1e-15):
        raise loopmeas.InputError("the compared reference edges differ from the bench's")
    record = loopmeas.model_cycles(parameters, waves, release, after, np.asarray(errors))
    record["step_s"] = -PHASE_STEP
    record["frequency_error"] = frequency_error

    # The two fitted poles hold only below 2 MHz, and within a cycle vprop follows the filter's
    # response up to the reference rate, so the model takes the whole transimpedance of this
    # corner's filter run.
    freq, response = filter_response(folder)
    numerator, denominator = fit_transimpedance(freq, response["h"] / response["yp"])
    loop = dataclasses.replace(model_measure.build_loop(found, band, TARGET, code),
                               prop_numerator=numerator, prop_denominator=denominator)
    comments = [f"written by benches/loop.py at {corner.name} (band {band}, I_P code {code}) from commit {revision()}"]
    loopmeas.write_cycles(os.path.join(folder, "model_cycles.txt"), record, dataclasses.asdict(loop), comments)

    model, frequency = driven_response(loop, record["y"], record["frac"], record["divider_start"],
                                       record["step_s"], frequency_error)
    phase_pct, frequency_pct = loopmeas.agreement(model, frequency, record["error_s"], record["frequency_hz"])
    log(f"model against the run: corrected error {phase_pct:.2f} %, frequency deviation {frequency_pct:.2f} % "
        f"over {record['cycle'].size} cycles")
    return max(phase_pct, frequency_pct)


def whole_figures(parameters, waves):
    """Lock figures over the last WHOLE_SPAN of a whole run, the lock flag and when it rose after the step,
    and whether the run shows the loop settled (settled = 1)."""
    measured, _ = loopmeas.measure_with_response(parameters, waves, span=WHOLE_SPAN)
    rise = loopmeas.lock_rise(waves["time"], waves["locked"], parameters["vdd"])
    t_step, window = parameters["t_step"], parameters["t_end"] - WHOLE_SPAN
    figures = {name: measured[name] for name in ("phase_error_ps", "phase_error_raw_ps", "freq_error_ppm",
                                                 "lock_detect", "settle_us")}
    figures["locked_power_mw"] = measured["power_mw"]
    figures["lock_rise_us"] = (rise - t_step) * 1e6 if rise is not None else -1.0
    figures["settled"] = int(rise is not None and rise <= window and measured["lock_detect"] == 1
                             and t_step + measured["settle_us"] * 1e-6 <= window)
    return figures


def ten_cycle_figures(parameters, waves, release, after, response):
    """Signs, charges, frequencies and power over the first SHORT_CYCLES reference cycles after the step,
    and the held frequency error that the model starts from."""
    vdd = parameters["vdd"]
    time = waves["time"]
    figures = {}
    window_end = after[SHORT_CYCLES]
    charges = {name: loopmeas.net_charge(time, waves[f"i_{name[1:]}"], release, window_end) for name in PUMPS}

    # Both frequencies are straight-line fits over many periods, because the time step moves a reading
    # over a few periods by several hundred ppm. The hold's fit is the starting frequency, since C_I and
    # vprop stand still there.
    vco = loopmeas.rising_edges(time, waves["fvco"], vdd)
    held = loopmeas.fitted_frequency(vco, release - HELD_SPAN, release)
    change = loopmeas.fitted_frequency(vco, after[0], window_end) - held

    # The starting error is the mean that the detector would see over the window with no correction:
    # the phase step less the drift of the starting frequency error.
    drift = (held / TARGET - 1) * (after[:SHORT_CYCLES + 1] - after[0])
    open_loop = response[0] - float(np.mean(drift))
    figures["wrong_signs"] = loopmeas.wrong_signs(open_loop, charges["xcp_i"], charges["xcp_p"], change)
    figures["start_error_ps"] = response[0] * 1e12
    figures["open_loop_error_ps"] = open_loop * 1e12
    figures["held_frequency_error_ppm"] = (held / TARGET - 1) * 1e6
    for name in PUMPS:
        figures[f"charge_{name[4:]}_fc"] = charges[name] * 1e15
    figures["frequency_change_ppm"] = change / TARGET * 1e6
    figures["power_mw"] = loopmeas.window_average(time, waves["power"], release, window_end) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", action="store_true",
                        help="run on until the lock flag has risen and the last 0.5 us has settled")
    parser.add_argument("--step", type=float, default=TIME_STEP,
                        help="largest time step of the runs with the logic (s)")
    options = parser.parse_args()

    try:
        corner = spice.corner()
    except spice.SimulationError as error:
        log(str(error))
        return 2
    folder = str(corner.folder)
    vdd = corner.vdd

    figures = {}
    try:
        found, band, code, vint = presets(corner)
        log(f"band {band}, I_P code {code}, target {TARGET / 1e6:.3f} MHz at vint {vint:.4f} V")
        with open(corner.netlist) as handle:
            probes = pump_probes(handle.read())
        writes = register_writes(band, code)

        # The operating point of the whole deck fails at every corner, so the runs give every node the
        # value from operating points of its parts, with C_I preset and the ring given an imbalance.
        rises = reference_rises()
        simulate(corner, "loop_op", deck(corner, rises, writes, "op", 40e-12), "loop_op.dat")
        # a preset start leaves C_I alone through the hold, so it starts at the lock voltage
        start = vint
        _, driven = open_top(folder)
        initial = starting_state(corner, driven, start, {"xip.vint": start, "xip.xring.r0": vdd, "xip.xring.r4": 0.0})
        log(f"C_I starts at {start:.4f} V for a lock voltage of {vint:.4f} V")

        # The curve places the lock voltage only to a few hundred ppm, so where the held oscillator
        # misses the target by more than PRESET_TOLERANCE, C_I is moved once by the curve's slope. The
        # held frequency comes from a run that stops just after the release and is identical to the
        # alignment run up to there, so that a move costs no whole alignment run.
        guessed = reference_rises(rises[-1] + ALIGN_GUESS, 2, rises)
        text = deck(corner, guessed, writes, "loop_held", rises[-1] + HELD_AFTER, initial, probes, options.step)
        simulate(corner, "loop_held", text, "loop_held.dat")
        _, held = held_frequency(loopmeas.read_waveforms(os.path.join(folder, "loop_held.dat")), vdd)
        miss = held / TARGET - 1
        if abs(miss) > PRESET_TOLERANCE:
            start -= (held - TARGET) / found.curves[band].ki(start)
            initial = starting_state(corner, driven, start, {"xip.vint": start, "xip.xring.r0": vdd,
                                                             "xip.xring.r4": 0.0})
            log(f"held {miss * 1e6:+.0f} ppm from the target, so C_I starts again at {start:.5f} V")

        # Alignment run up to just after the release. Its reference resumes ALIGN_GUESS after the last
        # hold edge, because a detector left with divider edges alone holds DN, and the run then failed
        # on its last step. Where the first divider edge after the release comes too soon for the
        # reference to lead it, the last hold edge moves past it and the run is repeated.
        for _ in range(4):
            t_align = rises[-1] + ALIGN_AFTER
            guessed = reference_rises(rises[-1] + ALIGN_GUESS, 2, rises)
            write_parameters(os.path.join(folder, "loop_align.par"), vdd, rises[0], t_align)
            text = deck(corner, guessed, writes, "loop_align", t_align, initial, probes, options.step)
            simulate(corner, "loop_align", text, "loop_align.dat")
            try:
                release, aligned, meet, held, vint_release = alignment(folder, vdd, rises)
            except Retime as error:
                log(str(error))
                rises = rises[:-1] + [rises[-1] + error.delay]
                continue
            break
        else:
            raise BenchError("no alignment run gave a release in place")
        log(f"release at {release * 1e9:.3f} ns, held at {held / 1e6:.3f} MHz with vint {vint_release:.4f} V; "
            f"corrected divider edge at {meet * 1e9:.3f} ns, reference edge from {aligned * 1e9:.3f} ns")

        # main run, identical up to the aligned edge
        for cycles in WHOLE_CYCLES if options.whole else (SHORT_CYCLES,):
            rises_main = reference_rises(aligned, cycles, rises)
            t_end = rises_main[-1] + 6e-9
            write_parameters(os.path.join(folder, "loop.par"), vdd, aligned - 1e-9, t_end)
            simulate(corner, "loop", deck(corner, rises_main, writes, "loop", t_end, initial, probes, options.step),
                     "loop.dat")
            parameters = loopmeas.read_parameters(os.path.join(folder, "loop.par"), window=options.whole)
            waves = loopmeas.read_waveforms(os.path.join(folder, "loop.dat"))
            if not options.whole:
                break
            figures.update(whole_figures(parameters, waves))
            if figures["settled"]:
                break
            log(f"the run of {cycles} cycles does not show the flag risen and the last "
                f"{WHOLE_SPAN * 1e6:.1f} us settled")
        if options.whole:
            figures["whole_cycles"] = cycles
        figures["wrong_counts"] = loopmeas.wrong_counts(parameters, waves, rises[FIRST_WRITE])

        after, response = corrected_response(parameters, waves, release)
        if after.size < SHORT_CYCLES + 1 or np.any(np.isnan(response)):
            raise BenchError("the corrected response after the step is incomplete")
        figures.update(ten_cycle_figures(parameters, waves, release, after, response))
        held_error = figures["held_frequency_error_ppm"] * 1e-6

        # balance points of the run itself, printed beside the model's from the offset run
        if after.size > BALANCE_CYCLES:
            reference = loopmeas.rising_edges(waves["time"], waves["ref"], vdd)
            divider = loopmeas.rising_edges(waves["time"], waves["div"], vdd)
            counted = waves["time"] >= after[0] - 0.5 / F_REF
            for name in PUMPS:
                _, point = loopmeas.pump_offset(waves["time"][counted], waves[f"i_{name[1:]}"][counted],
                                                reference[reference >= after[0]], divider)
                figures[f"balance_{name[4:]}_ps"] = point * 1e12
    except (BenchError, spice.SimulationError, ringmeas.MeasureError, loopmeas.InputError) as error:
        log(str(error))
        return 1

    # the model comparison is a row of its own, so a failure here leaves the other figures standing
    try:
        figures["model_error_pct"] = model_error(found, band, code, after - after[0], response, held_error)
    except (spice.SimulationError, ValueError, loopmeas.InputError) as error:
        log(f"model comparison failed: {error}")

    figures["band_preset"] = band
    figures["ip_code"] = code
    figures["vint_preset_v"] = vint
    figures["vint_start_v"] = start
    for pump in ("i", "p"):
        figures[f"model_charge_{pump}_fc"] = found.offsets[pump]["charge"] * 1e15
        figures[f"model_gain_{pump}_ua"] = found.offsets[pump]["gain"] * 1e6
        figures[f"model_balance_{pump}_ps"] = found.offsets[pump]["balance"] * 1e12
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            log(f"{name} is not finite")
            return 1
        print(f"{name} = {loopmeas.format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
