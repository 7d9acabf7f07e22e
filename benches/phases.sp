phases of ring8 at 800 MHz, lane samplers and the divider as load

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlane vlane 0 {vdd}

* controls, band 15 and mid-supply until the search below sets them
vint vint 0 {vdd/2}
vprop vprop 0 {vdd/2}
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}

xring vdda 0 vint vprop b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fvco ring8

* lane samplers
xlane0 vlane 0 ph0 lane_sampler
xlane1 vlane 0 ph1 lane_sampler
xlane2 vlane 0 ph2 lane_sampler
xlane3 vlane 0 ph3 lane_sampler
xlane4 vlane 0 ph4 lane_sampler
xlane5 vlane 0 ph5 lane_sampler
xlane6 vlane 0 ph6 lane_sampler
xlane7 vlane 0 ph7 lane_sampler

* divider at D = 8
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 {vdd}
xmmd vddd 0 fvco fout d0 d1 d2 d3 mmd

* estimate of the detector's divider input and its wire
cdetector fout 0 10f

* the balanced ring is an equilibrium, so every run starts from an imbalance
.ic v(xring.r0)=0 v(xring.r4)={vdd}

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.csparam half={vdd/2} supply={vdd}

.control
set num_threads=1

* search state, made before the first analysis so that it lives in the const plot
let target = 800e6
let target_period = 1 / target

* the coarse probes read 0.06 to 0.19 % slower than the measuring run, so they aim 0.12 % low
let aim = 0.9988 * target
let coarse_step = 25e-12
let fine_step = target_period / 200
let cycles = 4
let settle_cycles = 2
let stage = 1
let probes = 0
let band = 15
let vint_now = half
let vint_low = 0.2
let vint_high = supply - 0.2

* each probe runs for its cycles at the period in bound, so a band 15 below 500 MHz fails its measure
let bound = 1 / (0.625 * target)
let probe_frequency = 0
let top_period = 0
let second_band = 0
let second_period = 0
let last_vint = 0
let last_frequency = 0
let slope = 0
let fine_runs = 0
let measured_runs = 0

* stage 1 finds the band, 2 the vint for 800 MHz with coarse steps, 3 the measuring run
while stage lt 4
  let bit0 = band - 2 * floor(band / 2)
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit2 = floor(band / 4) - 2 * floor(band / 8)
  let bit3 = floor(band / 8)
  let level0 = bit0 * supply
  let level1 = bit1 * supply
  let level2 = bit2 * supply
  let level3 = bit3 * supply
  alter vb0 dc=$&level0
  alter vb1 dc=$&level1
  alter vb2 dc=$&level2
  alter vb3 dc=$&level3
  alter vint dc=$&vint_now
  let probes = probes + 1
  let probe_frequency = 0

  if stage lt 3
    * the first cycle after the start runs up to 2 % slow, the second within 0.05 % of the steady period
    let stop = 0.2e-9 + 2.5 * bound
    tran $&coarse_step $&stop 0 $&coarse_step
    meas tran probe_start when v(ph0)=$&half rise=2
    meas tran probe_stop when v(ph0)=$&half rise=3
    let probe_frequency = 1 / (probe_stop - probe_start)
    echo "probe $&probes: band $&band, vint $&vint_now V, $&probe_frequency Hz"
  else
    let stop = (settle_cycles + cycles + 1.3) * target_period
    tran $&fine_step $&stop 0 $&fine_step
    let first_rise = settle_cycles + 1
    let last_rise = settle_cycles + cycles + 1
    meas tran first_edge when v(ph0)=$&half rise=$&first_rise
    meas tran last_edge when v(ph0)=$&half rise=$&last_rise
    let period = (last_edge - first_edge) / cycles
    let probe_frequency = 1 / period
    let fine_runs = fine_runs + 1
    echo "run $&fine_runs: band $&band, vint $&vint_now V, $&probe_frequency Hz"
  end

  * ngspice goes on after a failed measure, so the search stops here
  if probe_frequency le 0
    echo "error: transient $&probes gave too few edges on ph0"
    quit 1
  end

  * band: period taken as linear in the code, from band 15 and a guess of 13 % of its period a step
  if stage eq 1.5
    let stage = 2
  end
  if stage eq 1
    if band eq 15
      let top_period = 1 / probe_frequency
      if top_period ge target_period
        let stage = 2
      else
        let second_band = floor(15.5 - (target_period / top_period - 1) / 0.13)
        if second_band gt 14
          let second_band = 14
        end
        if second_band lt 0
          let second_band = 0
        end
        let band = second_band
        let bound = top_period * (1 + 0.3 * (15 - band))
      end
    else
      let second_period = 1 / probe_frequency
      let per_code = (second_period - top_period) / (15 - second_band)
      if per_code le 0
        echo "error: band $&second_band is not slower than band 15"
        quit 1
      end
      let lower = floor(15 - (target_period - top_period) / per_code)
      if lower lt 0
        let lower = 0
      end
      if lower gt 14
        let lower = 14
      end
      let lower_period = top_period + per_code * (15 - lower)
      let upper_period = lower_period - per_code
      let band = lower + 1
      if lower_period * upper_period le target_period * target_period
        let band = lower
      end
      let stage = 1.5
      if band eq 15
        let probe_frequency = 1 / top_period
        let stage = 2
      end
      if band eq second_band
        let probe_frequency = 1 / second_period
        let stage = 2
      end
      let bound = 1.2 * (top_period + per_code * (15 - band))
    end
  end

  * vint: secant from mid-supply, its first step from a typical gain of 30 % a volt
  if stage eq 2
    if probes gt 12
      echo "error: no vint in band $&band gave 800 MHz in 12 runs"
      quit 1
    end
    if abs(probe_frequency / aim - 1) lt 2e-4
      let stage = 3
    else
      if last_frequency eq 0
        let slope = 0.3 * probe_frequency
      else
        let slope = (probe_frequency - last_frequency) / (vint_now - last_vint)
      end
      if slope le 0
        echo "error: the frequency of band $&band does not rise with vint"
        quit 1
      end
      let last_vint = vint_now
      let last_frequency = probe_frequency
      let vint_now = vint_now + (aim - probe_frequency) / slope
      if vint_now lt vint_low
        let vint_now = vint_low
      end
      if vint_now gt vint_high
        let vint_now = vint_high
      end
      if vint_now eq last_vint
        echo "error: 800 MHz lies outside the control range of band $&band"
        quit 1
      end

      * a probe at either limit of vint may be far from 800 MHz, so it runs longer
      let bound = 1.3 * target_period
      if probe_frequency lt target
        let bound = 1.3 / probe_frequency
      end
      if vint_now eq vint_low
        let bound = 2 * bound
      end
      if vint_now eq vint_high
        let bound = 2 * bound
      end
    end
  end

  * the fine step moves the frequency a little, so the measuring run is corrected with the coarse slope
  if fine_runs gt measured_runs
    let measured_runs = fine_runs
    if abs(probe_frequency / target - 1) le 1e-3
      let stage = 4
    else
      if fine_runs ge 3
        echo "error: the measuring run missed 800 MHz by more than 0.1 % three times"
        quit 1
      end
      if slope eq 0
        let slope = 0.3 * probe_frequency
      end
      let vint_now = vint_now + (target - probe_frequency) / slope
    end
  end
end

if vint_now le 0.4
  echo "error: 800 MHz lies below the control range of band $&band"
  quit 1
end
if vint_now ge supply - 0.4
  echo "error: 800 MHz lies above the control range of band $&band"
  quit 1
end

* mean rising crossing of each phase over the measured cycles
let edge_means = vector(8)

* the window opens a 32nd of a period before the first counted ph0 edge
let start = first_edge - period / 32
let phase = 0
foreach node ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
  let rise = 1
  let total = 0
  while rise le cycles
    meas tran phase_edge when v($node)=$&half rise=$&rise td=$&start
    let total = total + phase_edge
    let rise = rise + 1
  end
  let edge_means[phase] = total / cycles
  let phase = phase + 1
end

let spacings = vector(8)
let spacings[0] = edge_means[1] - edge_means[0]
let spacings[1] = edge_means[2] - edge_means[1]
let spacings[2] = edge_means[3] - edge_means[2]
let spacings[3] = edge_means[4] - edge_means[3]
let spacings[4] = edge_means[5] - edge_means[4]
let spacings[5] = edge_means[6] - edge_means[5]
let spacings[6] = edge_means[7] - edge_means[6]
let spacings[7] = edge_means[0] + period - edge_means[7]
let spacing_errors = 1e12 * (spacings - period / 8)

let spacing1_ps = spacing_errors[0]
let spacing2_ps = spacing_errors[1]
let spacing3_ps = spacing_errors[2]
let spacing4_ps = spacing_errors[3]
let spacing5_ps = spacing_errors[4]
let spacing6_ps = spacing_errors[5]
let spacing7_ps = spacing_errors[6]
let spacing8_ps = spacing_errors[7]
let spacing_error_ps = vecmax(abs(spacing_errors))
let frequency_mhz = probe_frequency / 1e6
print spacing_error_ps spacing1_ps spacing2_ps spacing3_ps spacing4_ps spacing5_ps spacing6_ps spacing7_ps spacing8_ps

* print names a vector by its plot where the plots differ, so the operating point is echoed
echo "frequency_mhz = $&frequency_mhz"
echo "band = $&band"
echo "vint_v = $&vint_now"
rusage time
.endc

.end
