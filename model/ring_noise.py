import math

import numpy as np

from model.noise import NOISE_SOLVER
from model.ring import RING8
from tools.edges import edges as find_edges
from tools.ringmeas import DIVIDER_LOAD
from tools.spice import SimulationError, read_table, run

KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
KICKS = 20
CYCLES_APART = 8
SKIP_CYCLES = 2
SETTLE = 15e-9
BIAS_POINTS = 16
STEPS_PER_CYCLE = 200


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _ring8_lines(text, where):
    lines = _logical_lines(text)
    start = next((k for k, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", "ring8"]), None)
    if start is None:
        raise SimulationError(f"{where}: no .subckt ring8")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise SimulationError(f"{where}: ring8 has no .ends")
    return lines[start], lines[start + 1:end]


def stage_pairs(design):
    """The ring nodes in stage order as (outp, outn) pairs, from the design's own ring8."""
    _, body = _ring8_lines(design, RING8)
    pairs = []
    for line in body:
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1].lower() == "ring_stage":
            pairs.append((fields[5], fields[6]))
    if len(pairs) != 4:
        raise SimulationError(f"{RING8}: expected four ring_stage instances, found {len(pairs)}")
    return pairs


def probe_subckt(netlist, design):
    """ring8 as simulated (schematic or extracted) with its eight ring nodes brought out as
    extra ports (ring8_probe), and those nodes in stage order as (outp, outn) pairs."""
    pairs = stage_pairs(design)
    header, body = _ring8_lines(netlist, "the bench's netlist")
    nodes = [node for pair in pairs for node in pair]
    named = {word.lower() for line in body for word in line.split()[1:]}
    missing = [node for node in nodes if node.lower() not in named]
    if missing:
        raise SimulationError("ring8 in the bench's netlist has no net " + " ".join(missing))
    ports = header.split()[2:]
    header = ".subckt ring8_probe " + " ".join(ports + nodes)
    return "\n".join([header] + body + [".ends ring8_probe"]) + "\n", pairs


def _bits(band):
    return " ".join("vdda" if band >> bit & 1 else "0" for bit in range(4))


def kick_times(period):
    start = SETTLE
    spacing = (CYCLES_APART + 1 / KICKS) * period
    return [start + j * spacing for j in range(KICKS)]


def fit_kicks(edges, kicks, period_guess, start=0.0):
    """Edge delay caused by each kick (s), the mean period and the phase of each kick
    (0 to 1) after the rising edge before it.

    Each delay is the step between straight lines through the edges before and after
    its kick, both read at the kick. Local lines follow a period that drifts, which
    the ring's slow nodes make it do after every kick. Edges before start (the
    ring's start-up) and within SKIP_CYCLES after a kick are left out.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    kicks = np.asarray(kicks, dtype=float)
    if len(edges) < 10:
        raise SimulationError("too few edges to fit the kicks")
    spacing = np.diff(edges)
    if np.any(spacing < 0.5 * period_guess) or np.any(spacing > 1.5 * period_guess):
        raise SimulationError("edge spacing is irregular, the ring did not run cleanly")
    index = np.arange(len(edges), dtype=float)
    bounds = np.concatenate([[edges[0] - 1.0], kicks, [edges[-1] + 1.0]])

    def line(k):
        low = bounds[k] + (SKIP_CYCLES * period_guess if k > 0 else 0.0)
        inside = (edges > low) & (edges < bounds[k + 1])
        if np.count_nonzero(inside) < 3:
            raise SimulationError("too few edges between kicks")
        fit = np.polyfit(index[inside], edges[inside], 1)
        residual = edges[inside] - np.polyval(fit, index[inside])
        if np.sqrt(np.mean(residual ** 2)) > 1e-3 * fit[0]:
            raise SimulationError("edge times between kicks do not lie on a line")
        return fit

    lines = [line(k) for k in range(len(kicks) + 1)]
    delays, phases = [], []
    for j, kick in enumerate(kicks):
        before = lines[j]
        at = (kick - before[1]) / before[0]
        delays.append(np.polyval(lines[j + 1], at) - np.polyval(before, at))
        phases.append(at % 1.0)
    period = float(np.mean([fit[0] for fit in lines]))
    return np.array(delays), period, np.array(phases)


def isf_run(corner, band, vint, vprop, f_guess, name="model_isf"):
    """Phase response to small charge kicks on one ring node, and the ring node voltages
    over one undisturbed cycle, at one band and control point."""
    probe, pairs = probe_subckt(corner.netlist.read_text(), RING8.read_text())
    (corner.folder / "ring8_probe.spice").write_text(probe)
    nodes = [node for pair in pairs for node in pair]
    period = 1 / f_guess
    kicks = kick_times(period)
    stop = kicks[-1] + (CYCLES_APART + 2) * period
    amplitude = KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick:.6e} 0", f"{kick + 1e-13:.6e} {amplitude:g}",
                   f"{kick + KICK_WIDTH:.6e} {amplitude:g}", f"{kick + KICK_WIDTH + 1e-13:.6e} 0"]
    step = period / STEPS_PER_CYCLE
    probes = " ".join(f"v(ring{k})" for k in range(8))
    lines = [corner.preamble(f"ring8 band {band} impulse sensitivity for the loop model"),
             f".include {corner.folder / 'ring8_probe.spice'}",
             f"vsupply vdda 0 {corner.vdd}",
             f"vint vint 0 {vint:.5f}",
             f"vprop vprop 0 {vprop:.5f}",
             f"xring vdda 0 vint vprop {_bits(band)} " + " ".join(f"ph{k}" for k in range(8))
             + " fvco " + " ".join(f"ring{k}" for k in range(8)) + " ring8_probe"]
    lines += [f"xsampler{k} vdda 0 ph{k} lane_sampler" for k in range(8)]
    lines += [f"cdivider fvco 0 {DIVIDER_LOAD}",
              "ikick 0 ring0 pwl(" + " ".join(points) + ")",
              f".ic v(ring0)={corner.vdd} v(ring1)=0",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              "let supply_current = -i(vsupply)",
              f"wrdata {name}.dat v(fvco) {probes} supply_current",
              ".endc", ".end"]
    run(corner.folder, name, "\n".join(lines) + "\n", outputs=(f"{name}.dat",))

    table = read_table(corner.folder / f"{name}.dat")
    time = np.array(table["time"])
    fvco = np.array(next(v for k, v in table.items() if "fvco" in k.lower()))
    rising = find_edges(time, fvco, corner.vdd / 2)
    delays, period, phases = fit_kicks(rising, kicks, period, start=SETTLE / 2)
    sensitivity = -2 * math.pi * delays / period / KICK_CHARGE

    # bias points over the last whole cycle before the first kick
    settled = rising[rising < kicks[0] - period]
    if len(settled) < 2:
        raise SimulationError("no settled cycle before the kicks")
    origin = settled[-1]
    sample_times = origin + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    voltages = np.array([[np.interp(t, time, table[_column(table, k)]) for k in range(8)]
                         for t in sample_times])
    current = float(np.mean(np.array(table["supply_current"])[time > SETTLE]))
    return {"phases": phases, "sensitivity": sensitivity, "period": period,
            "voltages": voltages, "nodes": nodes, "supply_current": current}


def _column(table, k):
    for key in table:
        if key.lower() in (f"v(ring{k})", f"ring{k}"):
            return key
    raise SimulationError(f"ring node ring{k} missing from the transient data")


def bias_point_noise(corner, band, vint, vprop, voltages, name="model_ring_noise"):
    """Noise current PSD (A^2/Hz) into the first stage's positive output with every
    ring node held at each bias point of the cycle."""
    lines = [corner.preamble(f"ring8 band {band} noise at the cycle's bias points"), NOISE_SOLVER,
             f".include {corner.folder / 'ring8_probe.spice'}",
             f"vsupply vdda 0 dc {corner.vdd} ac 1",
             f"vint vint 0 {vint:.5f}",
             f"vprop vprop 0 {vprop:.5f}",
             f"xring vdda 0 vint vprop {_bits(band)} " + " ".join(f"ph{k}" for k in range(8))
             + " fvco " + " ".join(f"ring{k}" for k in range(8)) + " ring8_probe",
             "vsense ring0 held 0",
             "hsense sense 0 vsense 1",
             f"vhold0 held 0 {voltages[0][0]:.5f}"]
    lines += [f"vhold{k} ring{k} 0 {voltages[0][k]:.5f}" for k in range(1, 8)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]

    # one ring, its holds moved to each bias point in turn
    for p, row in enumerate(voltages):
        lines += [f"alter vhold{k} dc = {row[k]:.5f}" for k in range(8)]
        lines += ["noise v(sense) vsupply dec 10 5k 100meg",
                  f"setplot noise{2 * p + 1}",
                  f"let s{p} = onoise_spectrum ^ 2",
                  f"wrdata {name}_{p}.dat s{p}",
                  "setplot const"]
    lines += [".endc", ".end"]
    outputs = [f"{name}_{p}.dat" for p in range(len(voltages))]
    run(corner.folder, name, "\n".join(lines) + "\n", outputs=outputs)
    freq = None
    spectra = []
    for p in range(len(voltages)):
        table = read_table(corner.folder / f"{name}_{p}.dat")
        freq = np.array(table["frequency"])
        spectra.append(np.array(table[f"s{p}"]))
    return freq, np.array(spectra)


def free_running_psd(freq, spectra, phases, sensitivity):
    """Phase PSD (rad^2/Hz) of the free-running ring from every node's noise and the
    impulse sensitivity. White noise of the eight nodes adds as independent, and the
    flicker part of a stage's two nodes is taken as fully correlated (tail noise),
    which is the larger of the two readings."""
    freq = np.asarray(freq, dtype=float)
    spectra = np.asarray(spectra, dtype=float)
    count = spectra.shape[0]
    order = np.argsort(phases)
    x = np.asarray(phases)[order]
    g = np.asarray(sensitivity)[order]
    grid = np.arange(count) / count
    g_at = np.interp(grid, np.concatenate([x - 1, x, x + 1]), np.concatenate([g, g, g]))
    white = spectra[:, -1]
    flicker = np.maximum(spectra - white[:, None], 0)
    white_term = 8 * np.mean(g_at ** 2 * white)
    flicker_term = 16 * np.mean(g_at[:, None] * np.sqrt(flicker), axis=0) ** 2
    return (white_term + flicker_term) / (2 * np.pi * freq) ** 2
