"""Settling run: the loop from preset codes and a phase step, with a behavioural ring and divider fitted
to this corner's own ring and divider runs, and the detector, pumps, filter and bias on transistors."""

import math
import os
import re
import resource
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import mmd  # noqa: E402
from model import measure, sequence  # noqa: E402
from tools import edges, hkmash, loopmeas, ringmeas, spice  # noqa: E402

TEMPLATE = os.path.join(ROOT, "benches", "settle.sp")
WRAPPER = os.path.join(ROOT, "cosim", "gonlane_cosim.sv")
LIBRARY = os.path.join(ROOT, "build", "cosim", "gonlane_cosim.so")

F_REF = 100e6
N_INT = 7
FRAC = 37
TARGET = (N_INT + FRAC / hkmash.MODULUS) * F_REF

# ring fit: table step of the behavioural curve, check points about the lock
TABLE_STEP = 5e-3
GAIN_STEP = 0.05

# divider fit: ratios that N = 7 and y of -3 to +4 reach, D changed this long after fout
DIVIDER_WARMUP = [N_INT] * 4
DIVIDER_SEQUENCE = DIVIDER_WARMUP + [4, 11, 5, 10, 6, 9, 7, 8, 4, 8, 11, 4, 7, 7, 7]
DIVIDER_CHANGE = 0.2e-9
DIVIDER_STEPS = 60

# register port
REGISTER = {"ctrl": 0, "nint": 1, "frac": 2, "band": 3, "ip": 4}
ENABLE, FRAC_EN, PRESET, START = 1, 2, 4, 8
FIRST_EDGE = 2e-9
REF_EDGE = 100e-12
REF_HIGH = 4.9e-9
MIN_LOW = 0.3e-9
RESET_RELEASE = 1.1e-9

# run
PHASE_STEP = 300e-12
SHIFT_STEP = 2.5e-9
# The flag rises five lock windows after the release at the earliest (3.19 us), and two more windows
# have ended by 4.47 us. A run that does not show both is made again at SETTLE_LONG.
SETTLE = 4.6e-6
SETTLE_LONG = 7.0e-6
HELD_WINDOWS = 2
MAX_STEP = 200e-12
ALIGN_AFTER = 10e-9
RELEASE_MARGIN = 4
HELD_SPAN = 60e-9


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"settle: {message}", file=sys.stderr)


# ring fit

def choose_band(corner, target):
    """The band that the logic's search leaves for target, and the held frequency of each band tried."""
    return measure.held_search(corner, target, "settle_ring")


def ring_table(curve, step=TABLE_STEP):
    """Frequency (GHz) on a fine vint grid, and K_P (GHz/V) at its measured points, for the
    behavioural ring's PWL functions."""
    grid = np.arange(curve.vint[0], curve.vint[-1] + step / 2, step)
    grid[-1] = min(grid[-1], curve.vint[-1])
    freq = [(float(v), curve.frequency(float(v)) / 1e9) for v in grid]
    kp = [(float(v), float(k) / 1e9) for v, k in zip(curve.kp_vint, curve.kp)]
    return freq, kp


def pwl_pairs(table):
    return "\n".join(f"+ {x:.4f}, {y:.7g}," for x, y in table)[:-1]


def table_frequency(freq, kp, vprop_0, vint, vprop):
    """The behavioural ring's frequency (Hz) from its tables, as its PWL functions give it."""
    grid, values = np.array(freq).T
    kp_grid, kp_values = np.array(kp).T
    return 1e9 * (np.interp(vint, grid, values) + np.interp(vint, kp_grid, kp_values) * (vprop - vprop_0))


def fit_error(freq, kp, vprop_0, points):
    """Largest difference, in ppm, of the tables' frequency from measured (vint, vprop, frequency)
    points that the curve did not use."""
    return max(abs(table_frequency(freq, kp, vprop_0, v, vprop) / measured - 1) * 1e6
               for v, vprop, measured in points)


def fit_ring(corner):
    """Band, tuning curve, calibrated I_P code, lock voltage, and a check of the curve at the lock."""
    band, _ = choose_band(corner, TARGET)
    found = measure.measure_blocks(corner, bands=[band], targets=(TARGET,))
    curve = found.curves[band]
    code = measure.calibrated_code(found, band, TARGET)
    locked_at = curve.lock(TARGET, found.vref)
    if locked_at is None:
        raise BenchError(f"band {band} does not reach {TARGET / 1e6:.2f} MHz")

    points = ringmeas.measure(band, ringmeas.gain_points(locked_at, curve.vprop_0, GAIN_STEP),
                              str(corner.folder), header=str(corner.header), netlist=str(corner.netlist),
                              vdd=corner.vdd, slow=0.85 * TARGET, fast=1.15 * TARGET,
                              name=f"settle_check_b{band:02d}")
    _, k_int, k_prop = ringmeas.gains_from(points, GAIN_STEP)
    freq, kp = ring_table(curve)
    check = [(p.vint, p.vprop, p.frequency) for p in points]
    for v, vprop, measured in check:
        model = table_frequency(freq, kp, curve.vprop_0, v, vprop)
        log(f"ring check at vint {v:.4f} V, vprop {vprop:.4f} V: {measured / 1e6:.3f} MHz, "
            f"curve {model / 1e6:.3f} MHz")
    return {"band": band, "code": code, "curve": curve, "freq": freq, "kp": kp, "lock": locked_at,
            "error_ppm": fit_error(freq, kp, curve.vprop_0, check),
            "k_int_error_pct": abs(curve.ki(locked_at) / k_int - 1) * 100,
            "k_prop_error_pct": abs(curve.kp_at(locked_at) / k_prop - 1) * 100}


# divider fit

def divider_deck(corner, frequency):
    period = 1 / frequency
    step = period / DIVIDER_STEPS
    stop = (sum(DIVIDER_SEQUENCE) + 12) * period
    vdd = corner.vdd
    lines = [
        f"mmd at {frequency / 1e6:.2f} MHz for the settling run's divider fit",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "vddd vddd 0 {vdd}",
        "vbuf vdd_b 0 {vdd}",
        "vgnd vss_b 0 0",
        f"vsrc src 0 pulse(0 {{vdd}} 0 60p 60p {(period / 2 - 60e-12) * 1e12:.4g}p {period * 1e12:.6g}p)",
        "rsrc src src_r 200",
        mmd.fet("mb1", "p", "fin_b", "src_r", "vdd_b", 2.0),
        mmd.fet("mb2", "n", "fin_b", "src_r", "vss_b", 1.0),
        mmd.fet("mb3", "p", "fin", "fin_b", "vdd_b", 4.0),
        mmd.fet("mb4", "n", "fin", "fin_b", "vss_b", 2.0),
        "xdut vddd 0 fin fout d0 d1 d2 d3 mmd",
        "* detector and logic input, estimate",
        "cload fout 0 10f",
        "aout [fout] [fout_d] edge",
        f".model edge adc_bridge(in_low={0.45 * vdd:.4g} in_high={0.55 * vdd:.4g} rise_delay=1p fall_delay=1p)",
        "vzero zero 0 0",
        "azero [zero] [zero_d] edge",
        "aseq [zero_d] fout_d zero_d [b0 b1 b2 b3] sequencer",
        f".model sequencer d_state(clk_delay={DIVIDER_CHANGE * 1e12:.4g}p reset_delay=1p "
        'state_file="sequence.txt" reset_state=0)',
        "abits [b0 b1 b2 b3] [d0 d1 d2 d3] level",
        f".model level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=40p t_fall=40p)",
        f".tran {step * 1e12:.4g}p {stop * 1e9:.6g}n 0 {step * 1e12:.4g}p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata divider.dat v(fin) v(fout) v(d0) v(d1) v(d2) v(d3)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def divider_timing(time, fin, fout, bits, vdd):
    """Delay from fin to fout (rising, at vdd/2), fout's rise and fall times (20 to 80 %, s), its
    high time in fin periods, and the cycles whose count differs from D."""
    cycles, fin_period = mmd.count_cycles(time, fin, fout, bits, vdd, skip=len(DIVIDER_WARMUP) + 1)
    wrong = sum(1 for *_, expected, counted in cycles if expected != counted)

    fin_rises = edges.edges(time, fin, vdd / 2, rearm=0.4 * vdd)
    rises = edges.edges(time, fout, vdd / 2, rearm=0.4 * vdd)
    falls = edges.edges(time, fout, vdd / 2, rising=False, rearm=0.6 * vdd)
    rises = rises[len(DIVIDER_WARMUP):]
    if rises.size < 3 or fin_rises.size < 3:
        raise BenchError("the divider run has too few edges")
    before = np.searchsorted(fin_rises, rises) - 1
    if np.any(before < 0):
        raise BenchError("fout rises before the first fin edge")
    delay = rises - fin_rises[before]

    falls = np.array([falls[falls > rise][0] for rise in rises if np.any(falls > rise)])
    width = float(np.median(falls - rises[:falls.size])) / fin_period

    low_rise = edges.edges(time, fout, 0.2 * vdd, rearm=0.1 * vdd)
    high_rise = edges.edges(time, fout, 0.8 * vdd, rearm=0.1 * vdd)
    high_fall = edges.edges(time, fout, 0.8 * vdd, rising=False, rearm=0.9 * vdd)
    low_fall = edges.edges(time, fout, 0.2 * vdd, rising=False, rearm=0.9 * vdd)
    count = min(low_rise.size, high_rise.size)
    rise = float(np.median(high_rise[:count] - low_rise[:count]))
    count = min(high_fall.size, low_fall.size)
    fall = float(np.median(low_fall[:count] - high_fall[:count]))
    if rise <= 0 or fall <= 0:
        raise BenchError("fout edges are out of order")
    return {"delay": float(np.mean(delay)), "delay_spread": float(np.ptp(delay)), "rise": rise,
            "fall": fall, "width": width, "wrong": wrong, "cycles": len(cycles)}


def fit_divider(corner, frequency):
    folder = corner.folder / "divider"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((corner.folder / ".spiceinit").read_text())
    mmd.state_file(str(folder / "sequence.txt"), DIVIDER_SEQUENCE)
    spice.run(folder, "divider", divider_deck(corner, frequency), outputs=["divider.dat"])
    waves = spice.read_table(folder / "divider.dat", ["v(fin)", "v(fout)", "v(d0)", "v(d1)", "v(d2)", "v(d3)"])
    bits = [waves[f"v(d{bit})"] for bit in range(4)]
    timing = divider_timing(waves["time"], waves["v(fin)"], waves["v(fout)"], bits, corner.vdd)
    if timing["wrong"]:
        raise BenchError(f"the divider miscounts {timing['wrong']} of {timing['cycles']} cycles "
                         f"at {frequency / 1e6:.1f} MHz")
    return timing


def divider_states(low=3, high=12):
    """d_state table of the behavioural divider, clocked by the oscillator.

    State m (1 to high - 1) has m edges left in the cycle, and state 20 + m is the same count in the
    first period of a cycle, where fout is high. The edge that leaves state 1 loads D, clamped to
    low..high, so a ratio outside the divider's range shows up as a count that differs from D.
    """
    lines = []
    for count in range(2, high + 1):
        lines.append(f"{20 + count} 1s x x x x -> {count - 1}")
    for count in range(2, high):
        lines.append(f"{count} 0s x x x x -> {count - 1}")
    for word in range(16):
        ratio = min(max(word, low), high)
        bits = " ".join(str((word >> bit) & 1) for bit in (3, 2, 1, 0))
        head = "1 0s " if word == 0 else "     "
        lines.append(f"{head}{bits} -> {20 + ratio}")
    return "\n".join(lines) + "\n"


# logic interface

def wrapper_pins(text):
    """Signal of each bit of the co-simulated wrapper's din and dout, from the most significant down."""
    widths = {}
    for match in re.finditer(r"\blogic\s*(?:\[(\d+):(\d+)\])?\s*([\w\s,]+);", text):
        width = abs(int(match.group(1)) - int(match.group(2))) + 1 if match.group(1) else 1
        for name in match.group(3).replace(" ", "").split(","):
            if name:
                widths[name] = width

    inputs = {}
    for match in re.finditer(r"\.(\w+)\s*\(\s*din\s*\[\s*(\d+)\s*(?::\s*(\d+)\s*)?\]\s*\)", text):
        name, high = match.group(1), int(match.group(2))
        low = int(match.group(3)) if match.group(3) else high
        for bit in range(low, high + 1):
            inputs[bit] = f"{name}{bit - low}" if high != low else name
    if not inputs or sorted(inputs) != list(range(len(inputs))):
        raise BenchError("cannot read the bits of din from the logic's wrapper")

    assign = re.search(r"assign\s+dout\s*=\s*\{([^}]*)\}\s*;", text)
    if not assign:
        raise BenchError("cannot read dout from the logic's wrapper")
    outputs = []
    for name in (word.strip() for word in assign.group(1).split(",")):
        if name not in widths:
            raise BenchError(f"no width for {name} in the logic's wrapper")
        if widths[name] == 1:
            outputs.append(name)
        else:
            outputs += [f"{name}{bit}" for bit in range(widths[name] - 1, -1, -1)]
    return [inputs[bit] for bit in range(len(inputs) - 1, -1, -1)], outputs


# logic inputs that come from analog nodes; the rest come from the bench's port table
ANALOG_INPUTS = {"clk_ref": "ref_clk", "clk_div": "div"}
# logic outputs that the analog part or the measurement reads
BRIDGED = re.compile(r"^(d\d|band\d|ip\d|pre_lo|pre_mid|pre_hi|locked|lol|cal_fail|loop_en|cal_up|cal_dn)$")


def logic_lines(inputs, outputs):
    digital_in = [f"l_{name}" for name in inputs]
    lines = []
    analog = [name for name in inputs if name in ANALOG_INPUTS]
    lines.append(f"alogic_in [{' '.join(ANALOG_INPUTS[name] for name in analog)}] "
                 f"[{' '.join('l_' + name for name in analog)}] logic_in")
    lines.append(f"alogic [{' '.join(digital_in)}]")
    lines.append(f"+ [{' '.join('l_' + name for name in outputs)}] gonlane_logic")
    bridged = [name for name in outputs if BRIDGED.match(name)]
    lines.append(f"alogic_out [{' '.join('l_' + name for name in bridged)}]")
    lines.append(f"+ [{' '.join(bridged)}] logic_out")
    port = [name for name in inputs if name not in ANALOG_INPUTS]
    return lines, port, bridged


def port_table(port, writes, t_end):
    """d_source table for the register port and reset: each write (reference edge, address, data) is
    presented from the falling reference edge before it to the one after it."""
    period = 1 / F_REF
    events = {0.0: {"rst_n": 0, "reg_we": 0}, RESET_RELEASE: {"rst_n": 1}}
    for edge, address, data in sorted(writes):
        rise = FIRST_EDGE + edge * period
        word = {"reg_we": 1}
        word.update({f"reg_addr{bit}": (address >> bit) & 1 for bit in range(4)})
        word.update({f"reg_wdata{bit}": (data >> bit) & 1 for bit in range(8)})
        events.setdefault(round(rise - period / 2, 15), {}).update(word)
        events.setdefault(round(rise + period / 2, 15), {}).setdefault("reg_we", 0)
    state = {name: 0 for name in port}
    unknown = {name for change in events.values() for name in change} - set(port)
    if unknown:
        raise BenchError(f"the logic has no input {', '.join(sorted(unknown))}")
    rows = []
    for when in sorted(events):
        if when > t_end:
            break
        state.update(events[when])
        rows.append(f"{when:.6e} " + " ".join(f"{state[name]}s" for name in port))
    return "\n".join(rows) + "\n"


def register_writes(band, code):
    """Writes for a preset start: I_P code, N, F and band, then CTRL with enable, frac_en, preset and
    start, after which the sequencer holds the preset and releases the loop."""
    return [(3, REGISTER["ip"], code), (4, REGISTER["nint"], N_INT), (5, REGISTER["frac"], FRAC),
            (6, REGISTER["band"], band), (7, REGISTER["ctrl"], ENABLE | FRAC_EN | PRESET | START)]


# transistor blocks

def subckt_ports(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*(?:\n\+[^\n]*)*)", netlist_text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return match.group(1).replace("\n+", " ").split()


def block_lines(netlist_text, driven):
    """Instances of the transistor blocks, connected by port name, so that a port list that changes
    is followed and a port that nothing here drives stops the bench."""
    pfd_ports = subckt_ports(netlist_text, "pfd")
    integral = {"up": "upi", "upb": "upib", "dn": "dni", "dnb": "dnib"} if "upi" in pfd_ports else {}
    blocks = [
        ("xbias", "bias", {"vss": "0"}),
        ("xpfd", "pfd", {"vss": "0", "vdd": "vddd", "ref": "ref_clk"}),
        ("xcp_i", "cp_i", {"vss": "0", "ibias": "ib_cpi", "out": "vint", **integral}),
        ("xcp_p", "cp_p", {"vss": "0", "ibias": "ib_cpp", "out": "vpf"}),
        ("xlpf", "lpf", {"vss": "0", "ibias": "ib_lpf"}),
    ]
    outputs = {"ib_cpi", "ib_cpp", "ib_lpf", "up", "upb", "dn", "dnb", "upi", "upib", "dni", "dnib",
               "vint", "vpf", "vprop"}
    lines = []
    for instance, cell, names in blocks:
        nets = [names.get(port, port) for port in subckt_ports(netlist_text, cell)]
        loose = [net for net in nets if net not in driven and net not in outputs and net != "0"]
        if loose:
            raise BenchError(f"nothing in the settling deck drives {', '.join(loose)} of {cell}")
        lines.append(f"{instance} {' '.join(nets)} {cell}")
    return lines


# reference

def reference_edges(offsets, t_end):
    """Rising edges of the reference up to t_end. offsets maps an edge index to the shift that holds from
    that edge on."""
    period = 1 / F_REF
    rises = []
    shift = 0.0
    index = 0
    while True:
        shift = offsets.get(index, shift)
        rise = FIRST_EDGE + index * period + shift
        if rise > t_end:
            return np.array(rises)
        if rises and rise - (rises[-1] + REF_HIGH + 2 * REF_EDGE) < MIN_LOW:
            raise BenchError(f"reference edge {index} leaves too short a low time")
        rises.append(rise)
        index += 1


def reference_pwl(rises, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + REF_EDGE + REF_HIGH, vdd),
                   (rise + 2 * REF_EDGE + REF_HIGH, 0.0)]
    words = [f"{when:.6e} {level:.6g}" for when, level in points]
    rows = [" ".join(words[start:start + 6]) for start in range(0, len(words), 6)]
    return "pwl(\n+ " + "\n+ ".join(rows) + ")"


def phase_step_offsets(shift, release_index, steps):
    """Offsets that reach shift at the release edge in equal steps over the edges before it."""
    return {release_index - steps + 1 + step: shift * (step + 1) / steps for step in range(steps)}


# deck and runs

def deck(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"the deck template has no value for {', '.join(sorted(set(left)))}")
    return text


def simulate(folder, name, text):
    began = time.monotonic()
    spice.run(folder, name, text, outputs=["settle.dat"])
    log(f"{name} took {(time.monotonic() - began) / 60:.1f} minutes")
    return spice.read_table(folder / "settle.dat")


def release_time(waves, vdd):
    """When the sequencer raises loop_en."""
    found = edges.edges(waves["time"], waves["loop_en"], vdd / 2, rearm=0.4 * vdd)
    if found.size != 1:
        raise BenchError(f"loop_en rose {found.size} times in the first run")
    return float(found[0])


def held_band(waves, vdd, start):
    """The band code that the logic held from start on, which must not change."""
    after = waves["time"] >= start
    levels = np.stack([waves[f"band{bit}"][after] > vdd / 2 for bit in range(4)])
    codes = (levels * (1 << np.arange(4))[:, None]).sum(axis=0)
    if codes.size == 0 or np.any(codes != codes[-1]):
        raise BenchError("the band code changed after the release")
    return int(codes[-1])


def ring_model_error(waves, freq, kp, vprop_0, start, stop, vdd):
    """Mean frequency of the behavioural ring's edges over start..stop against the mean that its
    tables give for the recorded vint and vprop, in ppm."""
    time_axis = waves["time"]
    rising = edges.edges(time_axis, waves["fvco"], vdd / 2, rearm=0.4 * vdd)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 10:
        raise BenchError("too few oscillator edges to judge the behavioural ring")
    inside = (time_axis >= rising[0]) & (time_axis <= rising[-1])
    expected = table_frequency(freq, kp, vprop_0, waves["vint"][inside], waves["vprop"][inside])
    span = time_axis[inside]
    mean = np.trapezoid(expected, span) / (span[-1] - span[0])
    measured = (rising.size - 1) / (rising[-1] - rising[0])
    return abs(measured / mean - 1) * 1e6


def divider_model_error(waves, delay, vdd):
    """Largest difference of the behavioural divider's delay from the fitted one, in s."""
    fvco = edges.edges(waves["time"], waves["fvco"], vdd / 2, rearm=0.4 * vdd)
    div = edges.edges(waves["time"], waves["div"], vdd / 2, rearm=0.4 * vdd)
    div = div[div > fvco[0]] if fvco.size else div[:0]
    if div.size < 10:
        raise BenchError("too few divider edges to judge the behavioural divider")
    before = fvco[np.searchsorted(fvco, div) - 1]
    return float(np.max(np.abs(div - before - delay)))


def shown_settled(figures, lock_rise, parameters, held):
    """Whether a run shows the loop settled: the lock flag high for at least held before the end, and
    the last 8-cycle mean above 200 ps before the last microsecond, which the figures read."""
    t_step, t_end = parameters["t_step"], parameters["t_end"]
    if lock_rise is None or t_end - lock_rise < held:
        return False
    return t_step + figures["settle_us"] * 1e-6 <= t_end - loopmeas.SPAN


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    try:
        corner = spice.corner()
    except spice.SimulationError as error:
        log(str(error))
        return 2
    settle = float(sys.argv[1]) if len(sys.argv) > 1 else SETTLE
    vdd = corner.vdd

    try:
        if not os.path.isfile(LIBRARY):
            raise BenchError(f"no co-simulated logic at {LIBRARY} (make cosim)")
        with open(WRAPPER) as handle:
            inputs, outputs = wrapper_pins(handle.read())
        if "loop_en" not in outputs:
            raise BenchError("the logic has no loop_en")
        netlist_text = corner.netlist.read_text()
        detector_held = "loop_en" in subckt_ports(netlist_text, "pfd")

        # presets and fits at this corner
        ring = fit_ring(corner)
        band, code = ring["band"], ring["code"]
        log(f"band {band}: {TARGET / 1e6:.3f} MHz at vint {ring['lock']:.4f} V, I_P code {code}, "
            f"fit error {ring['error_ppm']:.0f} ppm")
        divider = fit_divider(corner, TARGET)
        log(f"divider delay {divider['delay'] * 1e12:.1f} ps, edges {divider['rise'] * 1e12:.1f} and "
            f"{divider['fall'] * 1e12:.1f} ps")

        # deck
        logic, port, bridged = logic_lines(inputs, outputs)
        driven = set(bridged) | {"vdda", "vddd", "ref_clk", "div"}
        vco_rise = 30e-12
        ramp_rise = divider["rise"] / 0.6
        ramp_fall = divider["fall"] / 0.6
        values = {
            "HEADER": corner.header, "NETLIST": corner.netlist, "LIBRARY": LIBRARY,
            "PORT_PINS": " ".join(f"l_{name}" for name in port) + " zero",
            "LOGIC": "\n".join(logic),
            "BLOCKS": "\n".join(block_lines(netlist_text, driven)),
            "CURVE": pwl_pairs(ring["freq"]), "KP": pwl_pairs(ring["kp"]),
            "VPROP0": f"{ring['curve'].vprop_0:.6g}",
            "D_PINS": " ".join(f"l_d{bit}" for bit in (3, 2, 1, 0)),
            "DIVIDER_DELAY": f"{(divider['delay'] + vco_rise / 2 - ramp_rise / 2) * 1e12:.2f}p",
            "DIVIDER_RISE": f"{ramp_rise * 1e12:.2f}p", "DIVIDER_FALL": f"{ramp_fall * 1e12:.2f}p",
            "VINT": f"{ring['lock']:.6g}", "MAX_STEP": f"{MAX_STEP * 1e12:.0f}p",
            "LETS": "\n".join(f"let {name} = v({name})" for name in bridged),
            "SAVED": " ".join(bridged),
            "SAVE_BRIDGED": " ".join(f"v({name})" for name in bridged),
        }
        with open(TEMPLATE) as handle:
            template = handle.read()
        writes = register_writes(band, code)
        (corner.folder / "divider.txt").write_text(divider_states())

        # first run to just after the release: where the divider edge falls
        hold = sequence.counts()["preset_hold"]
        first_end = FIRST_EDGE + (max(edge for edge, *_ in writes) + hold + RELEASE_MARGIN) / F_REF \
            + ALIGN_AFTER
        (corner.folder / "port.txt").write_text(port_table(port + ["zero"], writes, first_end))
        values.update({"REFERENCE": reference_pwl(reference_edges({}, first_end), vdd),
                       "T_END": f"{first_end:.6g}"})
        waves = simulate(corner.folder, "align", deck(template, values))
        released = release_time(waves, vdd)
        release_index = math.floor((released - FIRST_EDGE) * F_REF) + 1
        release_edge = FIRST_EDGE + release_index / F_REF
        if release_edge + ALIGN_AFTER > waves["time"][-1] + 1e-12:
            raise BenchError("the first run ends before the release edge")
        parameters = {"vdd": vdd, "f_ref": F_REF, "n_int": N_INT, "frac": FRAC, "frac_en": 1,
                      "t_end": waves["time"][-1], "t_step": release_edge}
        shift, meet = loopmeas.release_alignment(parameters, waves, release_edge, PHASE_STEP, HELD_SPAN)

        # A detector held in reset until loop_en lets the reference move in steps over the edges
        # before the release. One without that input runs while C_I is held, so the reference may
        # move only in the low time before the release edge.
        steps = max(1, math.ceil(abs(shift) / SHIFT_STEP)) if detector_held else 1
        offsets = phase_step_offsets(shift, release_index, steps)
        log(f"released at {released * 1e9:.2f} ns; divider edge less its modulator phase at "
            f"{meet * 1e9:.3f} ns, reference moved by {shift * 1e12:.0f} ps in {steps} steps")

        # settling run
        def settling_run(length):
            rises = reference_edges(offsets, release_edge + shift + length)
            t_step = (rises[release_index - 1] + REF_HIGH + 2 * REF_EDGE + rises[release_index]) / 2
            t_end = float(f"{t_step + length:.6g}")
            (corner.folder / "port.txt").write_text(port_table(port + ["zero"], writes, t_end))
            values.update({"REFERENCE": reference_pwl(reference_edges(offsets, t_end), vdd),
                           "T_END": f"{t_end:.6g}"})
            waves = simulate(corner.folder, "settle", deck(template, values))
            parameters.update({"t_end": t_end, "t_step": t_step})
            figures, _ = loopmeas.measure_with_response(parameters, waves)
            lock_rise = loopmeas.lock_rise(waves["time"], waves["locked"], vdd)
            return waves, figures, lock_rise

        held = HELD_WINDOWS * sequence.counts()["lock_window"] / F_REF
        waves, figures, lock_rise = settling_run(settle)
        if settle < SETTLE_LONG and not shown_settled(figures, lock_rise, parameters, held):
            log(f"the run of {settle * 1e6:.1f} us does not show the loop settled, run again for "
                f"{SETTLE_LONG * 1e6:.1f} us")
            waves, figures, lock_rise = settling_run(SETTLE_LONG)
        t_step, t_end = parameters["t_step"], parameters["t_end"]
        if held_band(waves, vdd, t_step) != band:
            raise BenchError("the logic did not hold the preset band")
        ring_error = ring_model_error(waves, ring["freq"], ring["kp"], ring["curve"].vprop_0,
                                      t_end - loopmeas.SPAN, t_end, vdd)
        divider_error = divider_model_error(waves, divider["delay"], vdd)
        vint_release = float(np.interp(t_step, waves["time"], waves["vint"]))
    except (BenchError, spice.SimulationError, ringmeas.MeasureError, loopmeas.InputError,
            mmd.MeasureError, RuntimeError) as error:
        log(str(error))
        return 1

    printed = {
        "phase_error_ps": figures["phase_error_ps"],
        "phase_error_raw_ps": figures["phase_error_raw_ps"],
        "freq_error_ppm": figures["freq_error_ppm"],
        "lock_detect": figures["lock_detect"],
        "lock_rise_us": (lock_rise - t_step) * 1e6 if lock_rise is not None else -1.0,
        "settle_us": figures["settle_us"],
        "wrong_counts": figures["wrong_counts"],
        "band_preset": band,
        "ip_code": code,
        "vint_preset_v": ring["lock"],
        "vint_release_v": vint_release,
        "ring_fit_error_ppm": ring["error_ppm"],
        "ring_kint_error_pct": ring["k_int_error_pct"],
        "ring_kprop_error_pct": ring["k_prop_error_pct"],
        "ring_model_error_ppm": ring_error,
        "divider_delay_ps": divider["delay"] * 1e12,
        "divider_model_error_ps": divider_error * 1e12,
        "cpu_minutes": cpu_minutes(),
    }
    for name, value in printed.items():
        print(f"{name} = {loopmeas.format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
