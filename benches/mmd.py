import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import spice  # noqa: E402
from tools.edges import edges  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FIN_HZ = 1.2e9
STEPS_PER_CYCLE = 50
EARLY_NS = 0.1
LATE_NS = 2.0
RATIOS = range(3, 13)

# the ring at its top: fastest band with both controls on the supply
TOP_BAND = 15
TOP_MARGIN = 1.1
TOP_RUN_NS = 16.0
TOP_CYCLES = 12
TOP_RATIO = 3
CYCLE_POINTS = 24
HARMONICS = 11
RING_NODE_OHMS = 100

# warm-up, each ratio in turn, then jumps across both range boundaries
WARMUP = [8] * 4
ORDER = (3, 12, 4, 11, 5, 10, 6, 9, 7, 8)
SEQUENCE = (WARMUP
            + [r for r in ORDER for _ in range(3)]
            + [3, 12, 3, 12, 12, 3, 3, 8, 3, 7, 4, 8, 4, 12, 5, 3, 9, 3, 10, 6, 11, 3,
               12, 7, 8, 4, 3, 11, 12, 4, 7, 9, 5, 12, 6, 3, 10, 4, 11])

# the power window closes the early run
POWER_RATIO = 7
EARLY_SEQUENCE = SEQUENCE + [POWER_RATIO] * 6

# a late change leaves less than 0.5 ns before the next edge only in a cycle at D = 3,
# so the late run presents every ratio in one
LATE_SEQUENCE = WARMUP + [value for r in ORDER for value in (3, r)]
WAVES = ['v(fin)', 'v(fout)', 'v(d0)', 'v(d1)', 'v(d2)', 'v(d3)', 'i(vddd)']
TOP_WAVES = ['v(xring.r0)', 'v(fvco)', 'v(fout)']


class MeasureError(Exception):
    pass


def glitches(time, fout, vdd, fin_period):
    # a runt crosses one level and not the next, and a sliver is narrower than half an input cycle
    counts = [len(edges(time, fout, share * vdd)) for share in (0.25, 0.5, 0.75)]
    runts = abs(counts[0] - counts[1]) + abs(counts[2] - counts[1])
    rises = edges(time, fout, 0.5 * vdd, rising=True)
    falls = edges(time, fout, 0.5 * vdd, rising=False)
    both = np.sort(np.concatenate([rises, falls]))
    slivers = int(np.sum(np.diff(both) < 0.5 * fin_period))
    return runts + slivers


def ratio_at(time, bits, vdd, when):
    value = 0
    for position, wave in enumerate(bits):
        level = np.interp(when, time, wave)
        if 0.1 * vdd < level < 0.9 * vdd:
            return None
        value |= int(level > 0.5 * vdd) << position
    return value


def count_cycles(time, fin, fout, bits, vdd, skip=len(WARMUP) + 1, settle=30e-12):
    fin_edges = edges(time, fin, 0.5 * vdd)
    fout_edges = edges(time, fout, 0.5 * vdd)
    if len(fin_edges) < 20 or len(fout_edges) < skip + 3:
        raise MeasureError('too few edges: %d input, %d output' % (len(fin_edges), len(fout_edges)))
    fin_period = float(np.median(np.diff(fin_edges)))

    # every output edge must follow its input edge by the same delay, so counting between output edges is exact
    last_input = np.searchsorted(fin_edges, fout_edges) - 1
    if np.any(last_input < 0):
        raise MeasureError('output edge before the first input edge')
    lag = fout_edges - fin_edges[last_input]
    if np.ptp(lag[skip:]) > 0.4 * fin_period:
        raise MeasureError('output delay wanders by %.0f ps' % (np.ptp(lag[skip:]) * 1e12))

    cycles = []
    starts = fout_edges[skip:]
    for start, stop, counted in zip(starts[:-1], starts[1:], counts_between(fin_edges, starts)):
        cycles.append((start, stop, ratio_at(time, bits, vdd, start - settle), counted))
    return cycles, fin_period


def counts_between(fin_edges, fout_edges):
    """Input edges after each output edge up to and including the next one."""
    return [int(np.sum((fin_edges > start) & (fin_edges <= stop)))
            for start, stop in zip(fout_edges[:-1], fout_edges[1:])]


def wrong_ratios(cycles, ratios=RATIOS):
    seen = {ratio: 0 for ratio in ratios}
    wrong = set()
    for _start, _stop, expected, counted in cycles:
        if expected is None:
            raise MeasureError('ratio inputs were moving at an output edge')
        if expected in seen:
            seen[expected] += 1
            if counted != expected:
                wrong.add(expected)
    wrong.update(ratio for ratio, count in seen.items() if count == 0)
    return wrong


def power_uw(time, current, vdd, cycles, ratio=POWER_RATIO):
    # the last unbroken run of cycles at this ratio
    spans = []
    for start, stop, expected, _counted in reversed(cycles):
        if expected != ratio:
            if spans:
                break
            continue
        spans.append((start, stop))
    if not spans:
        raise MeasureError('no cycle at D = %d for the power figure' % ratio)
    inside = (time >= spans[-1][0]) & (time <= spans[0][1])
    charge = np.trapezoid(current[inside], time[inside])
    return -vdd * charge / (time[inside][-1] - time[inside][0]) * 1e6


def one_cycle(time, wave, level, cycles=TOP_CYCLES, points=CYCLE_POINTS):
    """Frequency over the last whole cycles of wave, and its mean cycle resampled from one rising crossing."""
    rises = edges(time, wave, level)
    if len(rises) < cycles + 2:
        raise MeasureError('%d rising edges, %d needed' % (len(rises), cycles + 2))
    rises = rises[-cycles - 1:]
    period = (rises[-1] - rises[0]) / cycles
    phase = np.linspace(0, 1, points, endpoint=False)
    shape = np.mean([np.interp(start + phase * period, time, wave) for start in rises[:-1]], axis=0)
    return 1 / period, shape


def harmonics(shape, count=HARMONICS):
    """Mean, and amplitude and phase in degrees (of a sine) of each harmonic of one sampled cycle."""
    shape = np.asarray(shape, dtype=float)
    if len(shape) < 2 * count + 2:
        raise MeasureError('%d samples hold fewer than %d harmonics' % (len(shape), count))
    terms = np.fft.rfft(shape) / len(shape)
    return float(terms[0].real), [(2 * abs(terms[k]), (np.degrees(np.angle(terms[k])) + 270) % 360 - 180)
                                  for k in range(1, count + 1)]


def state_file(path, sequence):
    with open(path, 'w') as handle:
        for state, ratio in enumerate(sequence):
            following = min(state + 1, len(sequence) - 1)
            bits = ' '.join('1s' if (ratio >> position) & 1 else '0s' for position in range(4))
            for level in ('0', '1'):
                handle.write('%d %s %s -> %d\n' % (state, bits, level, following))


def fet(name, kind, drain, gate, source, width):
    body = 'vss_b' if kind == 'n' else 'vdd_b'
    model = 'sky130_fd_pr__nfet_01v8' if kind == 'n' else 'sky130_fd_pr__pfet_01v8'
    return ('x%s %s %s %s %s %s L=0.15 W=%g nf=1 ad=%g as=%g pd=%g ps=%g nrd=%g nrs=%g sa=0 sb=0 sd=0 mult=1 m=1'
            % (name, drain, gate, source, body, model, width, width * 0.29, width * 0.29,
               2 * (width + 0.29), 2 * (width + 0.29), 0.29 / width, 0.29 / width))


def sine_driver(frequency):
    # a sine has no corners to force short time steps, and the inverters square it
    return [
        'vsrc src 0 sin({vdd/2} {vdd/2} %g)' % frequency,
        'rsrc src src_r 200',
        fet('mb1', 'p', 'fin_b', 'src_r', 'vdd_b', 2.0),
        fet('mb2', 'n', 'fin_b', 'src_r', 'vss_b', 1.0),
        fet('mb3', 'p', 'fin', 'fin_b', 'vdd_b', 4.0),
        fet('mb4', 'n', 'fin', 'fin_b', 'vss_b', 2.0),
    ]


def ring_driver(frequency, shape):
    # sine sources in series rebuild the ring node's mean cycle, since a pwl of the samples
    # set a breakpoint at each one and more than doubled the time steps
    mean, terms = harmonics(shape)
    nodes = ['src'] + ['h%d' % index for index in range(2, len(terms) + 1)] + ['0']
    sources = ['vh%d %s %s sin(%.6g %.6g %.8g 0 0 %.3f)'
               % (index, nodes[index - 1], nodes[index], mean if index == 1 else 0, amplitude,
                  index * frequency, phase)
               for index, (amplitude, phase) in enumerate(terms, start=1)]
    return [
        *sources,
        'rsrc src node %d' % RING_NODE_OHMS,
        'xbuf vdd_b vss_b node fin phase_buf',
        'xmatch vdd_b vss_b node match phase_buf',
        'cwire_fin fin 0 5f',
        'cwire_match match 0 5f',
    ]


def sequence_deck(header, netlist, vdd, driver, frequency, delay_ns, stop_s, title, states):
    step = 1 / (frequency * STEPS_PER_CYCLE)
    lines = [
        '%s, D after fout by %g ns' % (title, delay_ns),
        '.include %s' % header,
        '.include %s' % netlist,
        'vddd vddd 0 {vdd}',
        'vbuf vdd_b 0 {vdd}',
        'vgnd vss_b 0 0',
        *driver,
        'xdut vddd 0 fin fout d0 d1 d2 d3 mmd',
        'cpfd fout 0 10f',
        'aout [fout] [fout_d] edge',
        '.model edge adc_bridge(in_low=%g in_high=%g rise_delay=1p fall_delay=1p)' % (0.45 * vdd, 0.55 * vdd),
        'vzero zero 0 0',
        'azero [zero] [zero_d] edge',
        'aseq [zero_d] fout_d zero_d [b0 b1 b2 b3] sequencer',
        '.model sequencer d_state(clk_delay=%gp reset_delay=1p state_file="%s" reset_state=0)'
        % (delay_ns * 1e3, states),
        'abits [b0 b1 b2 b3] [d0 d1 d2 d3] level',
        '.model level dac_bridge(out_low=0 out_high=%g out_undef=%g t_rise=40p t_fall=40p)' % (vdd, vdd / 2),
        '.options method=trap',
        '.save %s' % ' '.join(WAVES),
        '.tran %gp %gn 0 %gp' % (step * 1e12, stop_s * 1e9, step * 1e12),
        '.control',
        'set num_threads=1',
        'set wr_singlescale',
        'set wr_vecnames',
        'run',
        'wrdata waves.txt %s' % ' '.join(WAVES),
        '.endc',
        '.end',
    ]
    return '\n'.join(lines) + '\n'


def top_deck(header, netlist, vdd):
    # the divider holds D = 3 on fvco, its real load, and the lane samplers load the phases
    step = 1 / (2.5e9 * STEPS_PER_CYCLE)
    phases = ' '.join('ph%d' % index for index in range(8))
    bits = ' '.join('b%d' % bit for bit in range(4))
    ratio = ['vd%d d%d 0 %s' % (bit, bit, '{vdd}' if (TOP_RATIO >> bit) & 1 else '0') for bit in range(4)]
    lines = [
        'mmd bench, ring8 at band %d with both controls on vdda' % TOP_BAND,
        '.include %s' % header,
        '.include %s' % netlist,
        'vdda vdda 0 {vdd}',
        'vddd vddd 0 {vdd}',
        'vlane vlane 0 {vdd}',
        *['vb%d b%d 0 %s' % (bit, bit, '{vdd}' if (TOP_BAND >> bit) & 1 else '0') for bit in range(4)],
        'xring vdda 0 vdda vdda %s %s fvco ring8' % (bits, phases),
        *['xlane%d vlane 0 ph%d lane_sampler' % (index, index) for index in range(8)],
        *ratio,
        'xdut vddd 0 fvco fout d0 d1 d2 d3 mmd',
        'cpfd fout 0 10f',
        '* the balanced state is an equilibrium, so start the ring from an imbalance',
        '* with r0 low, fvco starts low and the divider finds its operating point',
        '.ic v(xring.r0)=0 v(xring.r4)=%g' % vdd,
        '.options method=trap',
        '.save %s' % ' '.join(TOP_WAVES),
        '.tran %gp %gn 0 %gp' % (step * 1e12 / 10, TOP_RUN_NS, step * 1e12),
        '.control',
        'set num_threads=1',
        'set wr_singlescale',
        'set wr_vecnames',
        'run',
        'wrdata ring_top.txt %s' % ' '.join(TOP_WAVES),
        '.endc',
        '.end',
    ]
    return '\n'.join(lines) + '\n'


def simulate(folder, name, text):
    spice.run(folder, name, text, outputs=['waves.txt'])
    path = os.path.join(folder, name + '.txt')
    os.replace(os.path.join(folder, 'waves.txt'), path)
    table = spice.read_table(path, WAVES)
    return (table['time'], table['v(fin)'], table['v(fout)'],
            [table['v(d%d)' % bit] for bit in range(4)], table['i(vddd)'])


def sequence_run(folder, name, deck, sequence, vdd, report):
    time, fin, fout, bits, current = simulate(folder, name, deck)
    cycles, fin_period = count_cycles(time, fin, fout, bits, vdd)
    if len(cycles) < len(sequence) - len(WARMUP) - 3:
        raise MeasureError('%s: only %d cycles of %d' % (name, len(cycles), len(sequence)))
    found = wrong_ratios(cycles)
    bad = glitches(time, fout, vdd, fin_period)
    report.write('%s run at %.1f MHz: wrong %s, glitches %d\n' % (name, 1e-6 / fin_period, sorted(found), bad))
    for start, stop, expected, counted in cycles:
        report.write('  %9.3f ns  D %s  counted %d%s\n' % (start * 1e9, expected, counted,
                                                           '' if expected == counted else '  WRONG'))
    return found, bad, (time, current, cycles)


def ring_top(corner):
    spice.run(corner.folder, 'ring_top', top_deck(corner.header, corner.netlist, corner.vdd),
              outputs=['ring_top.txt'])
    table = spice.read_table(os.path.join(corner.folder, 'ring_top.txt'), TOP_WAVES)
    time = table['time']
    frequency, shape = one_cycle(time, table['v(xring.r0)'], 0.5 * corner.vdd)

    # the divider on the ring itself, over the same window
    fvco_edges = edges(time, table['v(fvco)'], 0.5 * corner.vdd)
    fout_edges = edges(time, table['v(fout)'], 0.5 * corner.vdd)
    fout_edges = fout_edges[fout_edges > 0.5 * time[-1]]
    if len(fout_edges) < 2:
        raise MeasureError('the divider gave %d edges on the ring at its top' % len(fout_edges))
    wrong = sum(count != TOP_RATIO for count in counts_between(fvco_edges, fout_edges))
    return frequency, shape, wrong


def states(folder, name, sequence):
    path = name + '.states'
    state_file(os.path.join(folder, path), sequence)
    return path


def main():
    corner = spice.corner()
    folder = str(corner.folder)
    vdd = corner.vdd

    with open(os.path.join(folder, 'mmd_cycles.log'), 'w') as report:
        wrong = set()
        total_glitches = 0
        power = None
        for name, delay, sequence in (('early', EARLY_NS, EARLY_SEQUENCE), ('late', LATE_NS, LATE_SEQUENCE)):
            deck = sequence_deck(corner.header, corner.netlist, vdd, sine_driver(FIN_HZ), FIN_HZ, delay,
                                 (sum(sequence) + 12) / FIN_HZ, 'mmd bench at %g GHz' % (FIN_HZ / 1e9),
                                 states(folder, name, sequence))
            found, bad, (time, current, cycles) = sequence_run(folder, name, deck, sequence, vdd, report)
            wrong |= found
            total_glitches += bad
            if name == 'early':
                power = power_uw(time, current, vdd, cycles)

        top, shape, top_cycles_wrong = ring_top(corner)
        fast = TOP_MARGIN * top
        report.write('ring top %.1f MHz, %d wrong cycles at D = %d on the ring\n'
                     % (top / 1e6, top_cycles_wrong, TOP_RATIO))
        deck = sequence_deck(corner.header, corner.netlist, vdd, ring_driver(fast, shape), fast, EARLY_NS,
                             (sum(SEQUENCE) + 12) / fast, 'mmd bench at %g times the ring top' % TOP_MARGIN,
                             states(folder, 'top', SEQUENCE))
        wrong_top, glitches_top, _ = sequence_run(folder, 'top', deck, SEQUENCE, vdd, report)

    print('wrong_ratios = %d' % len(wrong))
    print('fout_glitches = %d' % total_glitches)
    print('power_uw = %.1f' % power)
    print('ring_top_mhz = %.1f' % (top / 1e6))
    print('ring_top_wrong_cycles = %d' % top_cycles_wrong)
    print('fin_top_mhz = %.1f' % (fast / 1e6))
    print('wrong_ratios_top = %d' % len(wrong_top))
    print('fout_glitches_top = %d' % glitches_top)


if __name__ == '__main__':
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        sys.stderr.write('mmd bench: %s\n' % error)
        sys.exit(1)
