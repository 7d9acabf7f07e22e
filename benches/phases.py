import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import bandwalk  # noqa: E402
from tools import phases_spread, ringmeas, spice  # noqa: E402

TARGET = 800e6

# the coarse probes read 0.06 to 0.19 % slower than the measuring run, so they aim 0.12 % low
AIM = 0.9988 * TARGET
COARSE_STEP = 25e-12
FINE_STEP = 1 / (200 * TARGET)

# bands that the search of the nominal run at tt tried (it left band 12 at vint 1.0414 V), with their
# held frequencies; every sample's probes of these bands run in one transient series
NOMINAL_HELD = {8: 549.08e6, 12: 767.16e6, 13: 848.62e6, 14: 943.65e6}
BAND_STEP = 1.11

# a probe reads ph0's second cycle, within 0.05 % of the steady period, and runs until its third
# rising edge at a period up to this share longer than expected; held runs that stop short (another
# corner, or a band far from the nominal ones) are made again with the wide margin
PROBE_MARGIN = 1.15
WIDE_MARGIN = 2.0
PROBE_START = 0.4e-9

# ring gain near 800 MHz in band 12 of the nominal run, a share of the frequency a volt
GAIN = 0.29
# coarse probes end within this share of the aim, and one more secant step is taken without a probe
COARSE_TOLERANCE = 1e-3
COARSE_PROBES = 6
FINE_TOLERANCE = 1e-3
FINE_RUNS = 3
VINT_MARGIN = 0.2
CONTROL_MARGIN = 0.4

WAVES = "phases.txt"


def guess(band):
    """Expected held frequency of a band, from the nearest one that the nominal run measured."""
    nearest = min(NOMINAL_HELD, key=lambda code: (abs(code - band), code))
    return NOMINAL_HELD[nearest] * BAND_STEP ** (band - nearest)


def band_levels(band, vdd):
    return [vdd * bit for bit in ringmeas.band_bits(band)]


def circuit(corner, band, vint, divider):
    """The ring with its lane samplers, and the divider or an estimate of its input on fvco."""
    phases = " ".join(f"ph{index}" for index in range(8))
    lines = [
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vlane vlane 0 {vdd}",
        f"vint vint 0 {vint:.6g}",
        "vprop vprop 0 {vdd/2}",
    ]
    lines += [f"vb{bit} b{bit} 0 {level:.6g}" for bit, level in enumerate(band_levels(band, corner.vdd))]
    lines += ["", f"xring vdda 0 vint vprop b0 b1 b2 b3 {phases} fvco ring8", ""]
    lines += [f"xlane{index} vlane 0 ph{index} lane_sampler" for index in range(8)]
    if divider:
        lines += [
            "",
            "* divider at D = 8, and an estimate of the detector's input and wire",
            "vd0 d0 0 0",
            "vd1 d1 0 0",
            "vd2 d2 0 0",
            "vd3 d3 0 {vdd}",
            "xmmd vddd 0 fvco fout d0 d1 d2 d3 mmd",
            "cdetector fout 0 10f",
        ]
    else:
        lines += ["", "* divider input, estimate", f"cdivider fvco 0 {ringmeas.DIVIDER_LOAD}"]
    lines += [
        "",
        "* the balanced ring is an equilibrium, so every run starts from an imbalance",
        ".ic v(xring.r0)=0 v(xring.r4)={vdd}",
        ".csparam half={vdd/2} supply={vdd}",
    ]
    return lines


def held_deck(corner, bands, margin=PROBE_MARGIN):
    """One transient for each band with C_I at V_mid and vprop at vdd/2, reading ph0's second cycle.
    The divider gives way to its input estimate, which moved band 12 of a sample by 7 ppm and cuts
    the probes' time by two thirds."""
    lines = [corner.preamble("phases, held frequencies of bands " + " ".join(map(str, bands)))]
    lines += circuit(corner, bands[0], corner.vdd / 2, divider=False)
    lines += ["", ".save v(ph0)", ".control", "set num_threads=1"]
    for band in bands:
        stop = PROBE_START + 2 * margin / guess(band)
        lines += [f"alter vb{bit} dc={level:.6g}" for bit, level in enumerate(band_levels(band, corner.vdd))]
        lines += [
            f"tran {COARSE_STEP:.6g} {stop:.6g} 0 {COARSE_STEP:.6g}",
            "meas tran held_start when v(ph0)=$&half rise=2",
            "meas tran held_stop when v(ph0)=$&half rise=3",
            "let held = 1 / (held_stop - held_start)",
            f'echo "held_{band} = $&held"',
        ]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_frequencies(corner, bands):
    bands = list(bands)
    name = "phases_held_" + "_".join(f"{band:02d}" for band in bands)
    try:
        log = spice.run(corner.folder, name, held_deck(corner, bands))
    except spice.SimulationError as error:
        print(f"search: {error}; made again with the wide margin", file=sys.stderr)
        log = spice.run(corner.folder, name + "_wide", held_deck(corner, bands, WIDE_MARGIN))
    values = spice.measures(log, [f"held_{band}" for band in bands])
    return {band: values[f"held_{band}"] for band in bands}


def search(corner):
    """The band that the logic's search leaves for 800 MHz, and its held frequency."""
    held = held_frequencies(corner, sorted(NOMINAL_HELD))

    def measure(band):
        if band not in held:
            held.update(held_frequencies(corner, [band]))
        return held[band]

    band, _ = bandwalk.search_or_fail(measure, TARGET)
    print(f"search: held frequencies {', '.join(f'band {code} {held[code] / 1e6:.3f} MHz' for code in sorted(held))}",
          file=sys.stderr)
    return band, held[band]


MEASURING_CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let target = {target}
let aim = {aim}
let vint_low = {vint_low}
let vint_high = supply - {vint_low}
let last_vint = {vmid}
let last_frequency = {held}
let slope = {gain} * last_frequency
let vint_now = last_vint + (aim - last_frequency) / slope
let probes = 0
let searching = 1
let third_edge = 0
let stop = 0
let fine_runs = 0
let measured = 0

* vint: secant from the held point, coarse probes until one lies within the tolerance of the aim
while searching
  if vint_now lt vint_low
    let vint_now = vint_low
  end
  if vint_now gt vint_high
    let vint_now = vint_high
  end
  if vint_now eq last_vint
    echo "error: 800 MHz lies outside the control range of band {band}"
    quit 1
  end
  alter vint dc=$&vint_now
  tran {coarse} {probe_stop} 0 {coarse}
  meas tran probe_start when v(ph0)=$&half rise=2
  meas tran probe_stop when v(ph0)=$&half rise=3
  let frequency = 1 / (probe_stop - probe_start)
  let third_edge = probe_stop
  let probes = probes + 1
  echo "probe $&probes: band {band}, vint $&vint_now V, $&frequency Hz"
  let slope = (frequency - last_frequency) / (vint_now - last_vint)
  if slope le 0
    echo "error: the frequency of band {band} does not rise with vint"
    quit 1
  end
  let last_vint = vint_now
  let last_frequency = frequency
  let vint_now = vint_now + (aim - frequency) / slope
  if abs(frequency / aim - 1) lt {coarse_tolerance}
    let searching = 0
  end
  if probes ge {coarse_probes}
    echo "error: no vint in band {band} gave 800 MHz in {coarse_probes} probes"
    quit 1
  end
end

* measuring run, stopped an eighth of a period after its last measured ph0 edge
* the stop is rounded up to a whole step, because a stop just past a step ended a run with "timestep too small"
let stop = {fine} * ceil((third_edge + {after_third} / aim + 1 / (8 * aim)) / {fine})
while fine_runs lt {fine_runs}
  alter vint dc=$&vint_now
  tran {fine} $&stop 0 {fine}
  meas tran first_edge when v(ph0)=$&half rise={first_rise}
  meas tran last_edge when v(ph0)=$&half rise={last_rise}
  let frequency = {cycles} / (last_edge - first_edge)
  let fine_runs = fine_runs + 1
  echo "run $&fine_runs: band {band}, vint $&vint_now V, $&frequency Hz"
  if abs(frequency / target - 1) le {fine_tolerance}
    wrdata {waves} {saved}
    let measured = 1
    let fine_runs = {fine_runs}
  else
    let vint_now = vint_now + (target - frequency) / slope
  end
end
if measured eq 0
  echo "error: the measuring run missed 800 MHz by more than 0.1 % {fine_runs} times"
  quit 1
end
if vint_now le {control_low}
  echo "error: 800 MHz lies below the control range of band {band}"
  quit 1
end
if vint_now ge supply - {control_low}
  echo "error: 800 MHz lies above the control range of band {band}"
  quit 1
end
echo "vint_v = $&vint_now"
rusage time
.endc
.end
"""


def measuring_deck(corner, band, held):
    """vint search in band from its held point, then the measuring run, which writes the phases and ring
    nodes to WAVES."""
    names = [*phases_spread.phase_names(), *phases_spread.ring_names()]
    vmid = corner.vdd / 2
    first_rise = phases_spread.SETTLE_CYCLES + 1
    last_rise = first_rise + phases_spread.CYCLES
    lines = [corner.preamble(f"phases of ring8 at 800 MHz in band {band}, lane samplers and the divider as load")]
    lines += circuit(corner, band, vmid, divider=True)
    lines += ["", ".save " + " ".join(names)]
    control = MEASURING_CONTROL.format(
        target=f"{TARGET:.6g}", aim=f"{AIM:.8g}", vint_low=VINT_MARGIN, vmid=f"{vmid:.6g}", held=f"{held:.8g}",
        gain=GAIN, band=band, coarse=f"{COARSE_STEP:.6g}", fine=f"{FINE_STEP:.6g}",
        probe_stop=f"{PROBE_START + 2 * PROBE_MARGIN / AIM:.6g}", coarse_tolerance=COARSE_TOLERANCE,
        coarse_probes=COARSE_PROBES, cycles=phases_spread.CYCLES, fine_runs=FINE_RUNS,
        first_rise=first_rise, last_rise=last_rise, after_third=last_rise - 3,
        fine_tolerance=FINE_TOLERANCE, waves=WAVES, saved=" ".join(names), control_low=CONTROL_MARGIN)
    return "\n".join(lines) + "\n" + control


def main():
    try:
        corner = spice.corner()
        band, held = search(corner)
        log = spice.run(corner.folder, "phases", measuring_deck(corner, band, held), outputs=[WAVES])
        vint = spice.measures(log, ["vint_v"])["vint_v"]
        spacings = phases_spread.measure_file(corner.folder / WAVES, corner.vdd)
    except (spice.SimulationError, phases_spread.SpreadError) as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1

    # the deck's own check of the frequency, made again on the edges that the figures use
    frequency = 1 / spacings.period
    if abs(frequency / TARGET - 1) > FINE_TOLERANCE:
        print(f"phases: the measuring run reads {frequency / 1e6:.3f} MHz", file=sys.stderr)
        return 1

    for name, value in phases_spread.figures(spacings).items():
        print(f"{name} = {value:.10e}")
    print(f"frequency_mhz = {frequency / 1e6:.6f}")
    print(f"band = {band}")
    print(f"vint_v = {vint:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
