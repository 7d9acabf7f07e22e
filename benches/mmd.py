import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import spice  # noqa: E402
from tools.edges import edges  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RING8 = os.path.join(ROOT, 'spice', 'ring8.spice')

FIN_HZ = 1.2e9
STEPS_PER_CYCLE = 50
EARLY_NS = 0.1
LATE_NS = 2.0
RATIOS = range(3, 13)

# the ring at its top: fastest band with both controls on the supply
TOP_BAND = 15
TOP_MARGIN = 1.1
TOP_RUN_NS = 40.0
TOP_CYCLES = 12
TOP_RATIO = 3
CYCLE_POINTS = 24
RING_NODE_OHMS = 100

# warm-up, each ratio in turn, then jumps across both range boundaries, then the power window
WARMUP = [8] * 4
SEQUENCE = (WARMUP
            + [r for r in (3, 12, 4, 11, 5, 10, 6, 9, 7, 8) for _ in range(3)]
            + [3, 12, 3, 12, 12, 3, 3, 8, 3, 7, 4, 8, 4, 12, 5, 3, 9, 3, 10, 6, 11, 3,
               12, 7, 8, 4, 3, 11, 12, 4, 7, 9, 5, 12, 6, 3, 10, 4, 11]
            + [7] * 6)
POWER_RATIO = 7
WAVES = ['v(fin)', 'v(fout)', 'v(d0)', 'v(d1)', 'v(d2)', 'v(d3)', 'i(vddd)']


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


def pulse_driver(frequency):
    period = 1 / frequency
    return [
        'vsrc src 0 pulse(0 {vdd} 0 60p 60p %gp %gp)' % ((period / 2 - 60e-12) * 1e12, period * 1e12),
        'rsrc src src_r 200',
        fet('mb1', 'p', 'fin_b', 'src_r', 'vdd_b', 2.0),
        fet('mb2', 'n', 'fin_b', 'src_r', 'vss_b', 1.0),
        fet('mb3', 'p', 'fin', 'fin_b', 'vdd_b', 4.0),
        fet('mb4', 'n', 'fin', 'fin_b', 'vss_b', 2.0),
    ]


def ring_driver(frequency, shape):
    # one mean cycle of the ring node, repeated, into the divider's own phase buffer
    period = 1 / frequency
    times = np.linspace(0, period, len(shape) + 1)
    values = np.append(shape, shape[0])
    points = ' '.join('%.6gp %.6g' % (t * 1e12, v) for t, v in zip(times, values))
    return [
        'vsrc src 0 pwl(%s) r=0' % points,
        'rsrc src node %d' % RING_NODE_OHMS,
        'xbuf vdd_b vss_b node fin phase_buf',
        'xmatch vdd_b vss_b node match phase_buf',
        'cwire_fin fin 0 5f',
        'cwire_match match 0 5f',
    ]


def sequence_deck(header, netlist, vdd, driver, frequency, delay_ns, stop_s, title):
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
        '.model sequencer d_state(clk_delay=%gp reset_delay=1p state_file="sequence.txt" reset_state=0)'
        % (delay_ns * 1e3),
        'abits [b0 b1 b2 b3] [d0 d1 d2 d3] level',
        '.model level dac_bridge(out_low=0 out_high=%g out_undef=%g t_rise=40p t_fall=40p)' % (vdd, vdd / 2),
        '.options method=trap',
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
        '.include %s' % RING8,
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
        '.tran %gp %gn 0 %gp' % (step * 1e12 / 10, TOP_RUN_NS, step * 1e12),
        '.control',
        'set num_threads=1',
        'set wr_singlescale',
        'set wr_vecnames',
        'run',
        'wrdata ring_top.txt v(xring.r0) v(fvco) v(fout)',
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


def sequence_run(folder, name, deck, vdd, report):
    time, fin, fout, bits, current = simulate(folder, name, deck)
    cycles, fin_period = count_cycles(time, fin, fout, bits, vdd)
    if len(cycles) < len(SEQUENCE) - len(WARMUP) - 3:
        raise MeasureError('%s: only %d cycles of %d' % (name, len(cycles), len(SEQUENCE)))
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
    table = spice.read_table(os.path.join(corner.folder, 'ring_top.txt'),
                             ['v(xring.r0)', 'v(fvco)', 'v(fout)'])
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


def main():
    corner = spice.corner()
    folder = str(corner.folder)
    vdd = corner.vdd
    state_file(os.path.join(folder, 'sequence.txt'), SEQUENCE)

    with open(os.path.join(folder, 'mmd_cycles.log'), 'w') as report:
        wrong = set()
        total_glitches = 0
        power = None
        stop_s = (sum(SEQUENCE) + 12) / FIN_HZ
        for name, delay in (('early', EARLY_NS), ('late', LATE_NS)):
            deck = sequence_deck(corner.header, corner.netlist, vdd, pulse_driver(FIN_HZ), FIN_HZ, delay, stop_s,
                                 'mmd bench at %g GHz' % (FIN_HZ / 1e9))
            found, bad, (time, current, cycles) = sequence_run(folder, name, deck, vdd, report)
            wrong |= found
            total_glitches += bad
            if name == 'early':
                power = power_uw(time, current, vdd, cycles)

        top, shape, top_cycles_wrong = ring_top(corner)
        fast = TOP_MARGIN * top
        report.write('ring top %.1f MHz, %d wrong cycles at D = %d on the ring\n'
                     % (top / 1e6, top_cycles_wrong, TOP_RATIO))
        deck = sequence_deck(corner.header, corner.netlist, vdd, ring_driver(fast, shape), fast, EARLY_NS,
                             (sum(SEQUENCE) + 12) / fast, 'mmd bench at %g times the ring top' % TOP_MARGIN)
        wrong_top, glitches_top, _ = sequence_run(folder, 'top', deck, vdd, report)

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
