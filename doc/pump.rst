Phase detector and charge pumps
===============================

The phase detector (pfd) compares the reference with the divided clock and drives
two current-steering pumps, each from its own set of four lines. The integral pump
(cp_i) charges C_I on vint with 1.5 uA. The proportional pump (cp_p) drives vpf,
where R_P returns to the filter reference, with I_P = 8 uA x code. While the loop
is open (loop_en low) the detector is held in reset and the logic can drive cp_p
fully UP or fully DN for the gain calibration. All three blocks are kit
transistors in xschem/pfd.sch, xschem/cp_i.sch and xschem/cp_p.sch, with ideal
capacitors as wire estimates on the detector outputs, the reset line and the pump
nodes.

Detector
--------

Each side is a dynamic flip-flop whose data input is tied high in effect. While
the input is low, the first node (nu, nd) precharges. The rising input edge then
discharges the output node (ubu, ubd), which sets the side. A weak PMOS keeper
holds that node high through the half period in which nothing else drives it.
When both sides are set, the reset gate and three inverters raise rst, which
discharges the first nodes and clears both sides. The delay from both sides set
to rst removes the dead zone, because both pumps are fully on before either
turns off.

The reset gate is a NAND of the two sides with an extra pull-down from the
inverted loop_en. With loop_en low it holds rst high, so neither side can be set
and both output sets stay off.

Each side has two output sets with two stages of delay on every line. The
integral set (upi, upib and dni, dnib) is taken as before, through two inverters
for upi and through a pass gate and an inverter for upib. In the proportional set
(up, upb and dn, dnb) the first inverter and the output inverter of the
complement are NOR gates whose second input is the calibration line cu (cd).
cu is cal_up while loop_en is low and low while the loop is closed, so the
calibration drive reaches cp_p alone and is ignored in lock.

In a transient of pfd with both pumps into 0.9 V at tt_27C_1v80 (ideal 10 uA on
each ibias), the reset pulse lasts 329 ps and up and dn last 307 ps at zero phase
error, against 268 ps and 292 ps before the calibration drive was added. The
delay from ref to up grew from 208 ps to 335 ps with the extra load on xu.

Pumps
-----

Both pumps take 10 uA from the bias block on ibias into a PMOS diode. The
sources are scaled copies of that diode, and a PMOS copy feeds an NMOS diode for
the sinks. Each source and sink always conducts and is steered either to out or
to a dummy node (dum). A five-transistor follower holds dum at the voltage of
out, so that the source drains do not jump when the switches move.

cp_i has one source and one sink of 1.5 uA. They and their mirrors have long
channels (L = 10.5 for the PMOS, L = 20 for the NMOS) for matching under mismatch,
and MPN is made 1.7 % narrower than MPS, which centres the UP/DN error over the
range of vint (failure note "Pump matching under device mismatch"). Its
follower has a tail of 1.2 to 1.3 uA from vbn and 0.1 pF on dum. The tail device
(MB5) is short and narrow, L = 1 and W = 2, because the L = 20 copy of MNS that
it replaced coupled enough charge onto vbn, when the follower started far from
vint, to unbalance the sink for hundreds of nanoseconds (failure note "cp_i
sink bias pulled high by the follower tail").

cp_p has four binary-weighted groups of 8 uA units for the code bits. Every
group has its gate wired to ibias or vbn and is switched at its drain by a
transmission gate on the code bit, so a code change never disturbs the bias
lines and a group carries its current as soon as it is switched in (failure
note "cp_p charge after an I_P code change"). All groups share one pair of steering
switches. The follower of cp_p has a 24 uA tail and 1.8 pF on dum, which holds
dum within a few millivolts of out while a detector pulse of a few nanoseconds
steers one side of the pump to out.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Function
   * - pfd
     - vdd, vss
     - divider and logic supply (vddd), ground
   * - pfd
     - ref, div
     - reference and divided clock, rising edges compared
   * - pfd
     - loop_en
     - high with the loop closed; low holds the detector in reset
   * - pfd
     - cal_up, cal_dn
     - with loop_en low, drive cp_p fully UP or fully DN (never both)
   * - pfd
     - up, upb, dn, dnb
     - to cp_p
   * - pfd
     - upi, upib, dni, dnib
     - to cp_i, off while loop_en is low
   * - cp_i, cp_p
     - vdda, vss
     - analog supply, ground
   * - cp_i, cp_p
     - up, upb, dn, dnb
     - pump commands and their complements from pfd
   * - cp_i, cp_p
     - ibias
     - 10 uA sunk by bias (ib_cpi, ib_cpp)
   * - cp_p
     - ip0 to ip3
     - current code, ip0 the LSB, 1.8 V CMOS levels, 0 turns the pump off
   * - cp_i
     - out
     - vint
   * - cp_p
     - out
     - vpf

Benches
-------

The matching deck (benches/pump_match.sp, bench pump_match) sweeps a common
output voltage of both pumps from 0.4 V to vdd - 0.4 V, once with UP held and once
with DN held, cp_p at code 5. It prints cp_i_mismatch_pct and cp_p_mismatch_pct,
the worst abs(I_up - I_dn) over their mean on the sweep, and the mean currents of
cp_i. The row cp_i_match holds cp_i to 5 % in each of ten mismatch samples.

The pump bench (benches/pump.py, measurement code in tools/pumpmeas.py) runs the
following at each corner, all with the bias block on transistors.

1. ring8 at band 8 with vint and vprop at vdda/2 and steps of 50 mV on each
   port gives K_I and K_P (ring measurement code of the ring bench). Only the
   four stepped points are run, because no figure reads the frequency at the
   centre. The windows hold 8 cycles at 450 MHz and the step is 20 ps. Band 8
   runs near 400 MHz at ss, 549 MHz at tt and 925 MHz at ff, and the run is
   repeated with wider windows if the ring is slower than that.
2. A DC sweep as in the matching deck, at codes 1, 3, 5 and 15, gives the
   worst UP/DN mismatch of cp_p and the currents of both pumps at vdda/2.
3. A 5 us transient holds two copies of cp_p at code 5, one with the supply at
   DC and one with the supply ramped from 0 V in 1 us. ramp_mismatch_pct is the
   larger of the UP and DN differences of their currents over the last
   microsecond, in percent of the DC current.
4. A 2.5 us transient closes an integer-N loop (N = 7) with pfd, both pumps,
   lpf and bias on transistors and loop_en tied high. The oscillator and divider
   are the only behavioural part: a node integrates the frequency error from
   K_P and K_I, and the divider output is a tanh-shaped square wave of that
   phase behind 50 ohm. The reference is a 100 MHz pulse with 80 ps edges behind
   50 ohm. The last 20 reference cycles give the ripple and the static offset.
   The transient runs with reltol = 2e-4 and a 250 ps step cap, so the step is
   fine at the edges and long in the quiet part of each cycle.
5. The calibration case holds loop_en low with C_I on its preset, runs the
   reference and divider, and drives cal_up for 0.7 us and then cal_dn for
   0.7 us at code 5. vpf is read over the last 50 ns of each window. At tt vpf
   is within 0.1 mV of its final value 0.6 us into either window.
6. The replay case feeds pfd, both pumps and the filter open-loop with the
   detector sequence of the typical loop: N = 6, F = 124, the modulator's own
   divider phase less its mean (1 to 3 ns a cycle), and a 300 ps step on 40
   counted cycles after 10 cycles of warm-up. The still run keeps code 3 and no
   step. The step run switches the code from 5 to 3 22 ns before the step, as
   the sequencer does after the calibration. C_I leaves its preset 5 ns into
   the run, and the reference starts 50 ns later. The charge of each pump
   through a 0 V source is integrated over the counted cycles. Both runs use
   reltol = 1e-4 and a 100 ps step cap.

The spur is the narrow-band FM sideband of the first harmonic of the ripple on
vprop (A_P) and vint (A_I), taken as phasors after a linear trend is removed:

   ref_spur_dbc = 20 log10(abs(K_P A_P + K_I A_I) / (2 f_ref))

The static offset is the mean delay of the div edges at the pfd input behind the
ref edges, positive when div lags. The replay ratio of each pump is

   replay_charge_ratio = (Q_step - Q_still) / (I x (sum of e_step - sum of e_still))

with e the detector errors measured at the pfd inputs and I the mean of the
pump's UP and DN currents at vdda/2, so it is 1 for a linear pump and counts
anything that the code switch leaves behind. replay_still_charge_fc is the
still run's charge a cycle. The calibration case prints how far vpf moves each
way from its rest (cal_vpf_up_v, cal_vpf_dn_v), the product I_P R_P
(cal_ip_rp_v, with R_P read from the same run as the swing across it over the
current that the pump delivers), their ratios (cal_swing_ratio_up, _dn, which
fall below 1 where the pump leaves its compliance) and the charge of cp_i over
both windows (cal_cp_i_charge_fc).

Any ngspice error, a missing or garbled data file, a dead pump, a loop that does
not lock or a calibration drive that does not move vpf both ways fails the run.
In a mismatch sample ($SIGNOFF_SEED set) the bench runs the gain, the sweep and
the balance-point run (section Known limits), and leaves out the loop, the
supply ramp, the calibration and the replay, which no sampled row reads. It sets no seed, so the sampled rows draw their own
samples.

Results
-------

The pump bench figures come from one run of the whole bench, three corners and
ten mismatch samples (``signoff sim signoff/gonlane.toml pump -j 1``), on the
schematics with the filter's class-AB reference buffer and cp_i at 2 uA (L = 8);
section Integral current gives the runs of cp_i at 1.5 uA. The pump_match figures
come from ``signoff sim signoff/gonlane.toml pump_match``. The ring gains are
those of ring8 at the time of the run, and the spur follows them.

.. list-table:: pump bench, schematic
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - ref_spur_dbc
     - -94.2
     - -92.0
     - -98.1
   * - vprop_ripple_uv
     - 26.8
     - 43.3
     - 10.2
   * - static_offset_ps
     - 23.0
     - -3.9
     - 44.0
   * - cp_p_mismatch_pct (codes 1, 3, 5, 15)
     - 2.25
     - 3.04
     - 2.72
   * - ip_code5_ua
     - 40.6
     - 42.3
     - 41.0
   * - ii_ua
     - 1.92
     - 1.98
     - 1.96
   * - kp_mhz_per_v
     - 137.9
     - 110.7
     - 220.7
   * - ki_mhz_per_v
     - 174.0
     - 139.4
     - 277.9
   * - cal_vpf_up_v
     - 0.268
     - 0.332
     - 0.228
   * - cal_vpf_dn_v
     - 0.270
     - 0.334
     - 0.229
   * - cal_ip_rp_v
     - 0.269
     - 0.333
     - 0.228
   * - cal_swing_ratio_up
     - 1.002
     - 0.999
     - 1.003
   * - cal_swing_ratio_dn
     - 0.999
     - 0.998
     - 0.998
   * - replay_charge_ratio_p
     - 1.027
     - 1.032
     - 1.010
   * - replay_charge_ratio_i
     - 0.973
     - 0.961
     - 0.976
   * - replay_still_charge_fc_p
     - -2.10
     - -2.39
     - -2.05
   * - replay_still_charge_fc_i
     - -0.148
     - -0.135
     - -0.179

.. list-table:: pump_match, schematic
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - cp_i_mismatch_pct
     - 1.89
     - 2.01
     - 2.84
   * - cp_p_mismatch_pct (code 5)
     - 2.05
     - 1.98
     - 2.27
   * - cp_i_up_ua (mean over the sweep)
     - 1.92
     - 1.98
     - 1.95

Ten fixed-seed mismatch samples of pump_match at tt gave cp_i_mismatch_pct of
1.97 % to 3.51 % (worst in sample 8, sigma 0.53 %), and cp_p_mismatch_pct at
code 5 of 1.86 % to 3.88 %.

Ten fixed-seed mismatch samples of the pump bench at tt met the
ref_spur_mismatch row in the same run. Their ref_spur_dbc lay from -105.3 to
-82.3 dBc (worst in sample 5) and their static_offset_ps from -67 to 161 ps,
around the 23 ps of the nominal run. cp_p_mismatch_pct lay from 2.07 % to
4.32 %. The spur is lowest in the samples whose offset lies near 60 to 80 ps and
highest in those furthest from it. With four times the area on the follower
devices of cp_i (MB1 to MB4 at L = 4), in a plain ngspice repeat of the bench's
loop deck on an earlier filter, the first two samples moved from 122 and 178 ps
to 85 and 163 ps, so the follower's offset is only part of the spread. That
change was not adopted, because its stability was not checked.

With the old cp_p (gates switched by the code bits, 8 uA follower tail) the
replay gave replay_charge_ratio_p = 1.54 at tt, from the charge that the code
switch left on the bias lines. The spur is far inside the -35 dBc limit at every
corner because the pumps leave only a few femtocoulombs a cycle on C_P, and
R_3 C_3 attenuates the 100 MHz ripple before it reaches vprop. The static offset
is set by cp_i, whose net charge must be zero in lock. At 1.5 uA, 0.1 fC of switch
charge a cycle is already 67 ps. It grew from 30 ps to 51 ps at tt with the
wider drains of the long-channel cp_i, and with the present filter it settles
at 48 ps at tt (section Run time).

cp_i from a start far from lock
-------------------------------

The loop bench starts cp_i from an operating point with vint at 0.07 V and
then sets vint to the lock voltage, much as a preset of C_I from a low vint
would in the product. Its ten counted cycles at ss_125C_1v71 read cp_i's net charge from
the ``i_cp_i`` column of loop.dat, from the release to the tenth counted
reference edge. The linear figure is 2.4 uA, the model's charge gain of cp_i,
times the sum of the run's own detector errors over those cycles.

.. list-table::
   :header-rows: 1

   * - Commit
     - MB5
     - cp_i charge (fC)
     - Linear figure (fC)
     - lock_sign
     - model_agreement (%)
     - CPU minutes
   * - 3e31966
     - L = 20, W = 17
     - -0.90
     - +8.88
     - 0
     - 2.76
     - 10.2
   * - 0763db7
     - L = 1, W = 2
     - +5.31
     - +8.80
     - 0
     - 3.72
     - 10.4

Both rows come from ``signoff sim signoff/gonlane.toml loop --corner
ss_125C_1v71 -j 1 --out build/signoff/loop-ss-cpi-charge-before`` (and
``-after``), with the CPU time from ``/usr/bin/time``. The lock_sign of these
runs judges the sum of both pumps, so it read 0 before the fix as well. After
the fix cp_i gives 60 % of the linear figure. Its charge in each cycle follows
1.98 uA, the pump's DC current at ss, for errors of 0.1 to 1.4 ns, and the
static offset takes 0.15 fC a cycle, which together bring the figure to about
5.8 fC. The loop deck's start leaves cp_i a further 0.3 to 0.5 fC short: a
replay of the run's edges into cp_i alone gives 5.45 fC from the loop deck's
starting values and 5.74 fC from cp_i's own operating point (``python3
tools/cp_i_replay.py`` on the run's folder, failure note "cp_i sink bias pulled
high by the follower tail").

Every row that reads cp_i was run again on the changed circuit (commit 0763db7,
one job each, CPU minutes from ``/usr/bin/time``):

.. list-table::
   :header-rows: 1

   * - Run
     - Figures
     - CPU minutes
   * - ``signoff sim signoff/gonlane.toml pump_match -j 1 --out build/signoff/pump-match-cpi-tail``
     - cp_i_mismatch_pct 1.97 % to 3.51 % over ten samples at tt (sample 8 worst)
     - 0.2
   * - ``signoff sim signoff/gonlane.toml pump --corner ss_125C_1v71 -j 1 --out build/signoff/pump-ss-cpi-tail``
     - ref_spur_dbc -101.2, static_offset_ps 34.6, ii_ua 1.983, replay_charge_ratio_i 0.969,
       replay_still_charge_fc_i -0.140
     - about 5.3 (wall time of the nominal case; the run was stopped in its mismatch samples)
   * - ``signoff sim signoff/gonlane.toml model --corner tt_27C_1v80 -j 1 --samples 0 --out build/signoff/model-tt-cpi-fix``
     - bw_min_mhz 0.963, bw_max_mhz 1.204, pm_min_deg 54.97, jitter_rms_ps 12.87, lock_time_us 15.66
     - 12.7
   * - ``signoff sim signoff/gonlane.toml model --corner ss_125C_1v71 -j 1 --samples 0 --out build/signoff/model-ss-cpi-fix``
     - bw_min_mhz 1.148, bw_max_mhz 1.581, pm_min_deg 52.88, lock_time_us 15.65
     - 8.1

Each row met its limit. The model's figures agree with the results table of the
circuit before the change (jitter 12.86 ps, phase margin 55.0 and 52.9 degrees,
bandwidth_high 1.204 and 1.581 MHz at tt and ss) to the digits printed there,
jitter aside, which moved by 0.01 ps.

The planted fault circuit_model_cpi_source_length draws MPS at L = 2 with its
L = 10.5 width, so cp_i's UP current is several times its DN current and the
model's integral path gains as much. It is judged on the row jitter, which is
judged at tt_27C_1v80 alone, so the fault check reruns one model run (phase
margin or fractional spur would rerun the model at all three corners). On a copy
of the tree at commit 797e099 with the patch applied (``make netlists cosim``,
then ``signoff sim signoff/gonlane.toml model --corner tt_27C_1v80 -j 1
--samples 0``), the model gave jitter_rms_ps 72.65 against 12.87 without it,
pm_min_deg 37.12 against 54.97 and frac_spur_dbc -18.56 against -63.96, and the
run took 13.5 CPU minutes.

Integral current
----------------

cp_i's source MPS and its mirror copy MPN are L = 10.5 at their widths of 17.6 and
17.3 um, so cp_i gives 1.46 uA at tt_27C_1v80 where it gave 1.92 uA at L = 8. The
gain calibration sets K_P I_P R_P but not the integral path, and at fast
transistors, 125 C and 1.71 V, where the bias runs at 16.2 uA and C_I is low, the
loop's zero rose so far against the crossover that no whole I_P code kept the
loop within its bandwidth and margin (the Loop model document, section Design
point, and the failure note "Loop bandwidth at fast, hot and low supply"). The
sink is unchanged, and its mirror diode MND now carries 1.5 uA.

On commit 6777bea, one bench at one corner each:

.. list-table::
   :header-rows: 1

   * - Run
     - Figures
   * - ``signoff sim signoff/gonlane.toml pump_match --corner tt_27C_1v80 --samples 10 -j 1``
     - cp_i_mismatch_pct 2.04 % to 3.79 % over ten samples (sample 8 worst), cp_i_up_ua 1.35 to 1.47
   * - ``signoff sim signoff/gonlane.toml pump --corner tt_27C_1v80 -j 1``
     - ii_ua 1.465, static_offset_ps 31.6, ref_spur_dbc -97.0, ref_spur_mismatch worst -81.5 dBc
       over ten samples

The follower tail MB5 carries 1.28, 1.32 and 1.21 uA at tt, ss and ff with 10 uA on
ibias and out at vdda/2 (an operating point of cp_i alone, not kept). On a copy of
commit 6777bea with the planted fault circuit_model_cpi_source_length applied, the
model bench at tt_27C_1v80 gave jitter_rms_ps 69.34 and pm_min_deg 36.9, so the
fault still fails its row.

Run time
--------

The loop deck is the largest part of the nominal run. It does not settle within
its 2.5 us. Once the loop has acquired
lock, vint must still move from the middle tap to its lock point, and that point
depends on the static offset, because cp_p's net current through R_P moves vprop
by about 26 uV for each picosecond of offset. This tail is set by the loop's
zero and decays by 1/e in about 1 us. One 6 us run of the loop deck at
tt_27C_1v80 with the whole waveform written (schematics of the Results, bench
settings below) gave these figures for the 20 cycles that end at each time:

.. list-table::
   :header-rows: 1

   * - End of the window
     - ref_spur_dbc
     - Static offset (ps)
   * - 1.0 us
     - -83.8
     - -38.9
   * - 1.5 us
     - -87.0
     - -11.8
   * - 2.0 us
     - -90.6
     - 8.9
   * - 2.5 us
     - -94.1
     - 22.8
   * - 3.0 us
     - -97.1
     - 30.0
   * - 4.0 us
     - -103.8
     - 41.8
   * - 5.0 us
     - -113.6
     - 47.6
   * - 6.0 us
     - -118.2
     - 48.0

A 2.5 us run with the 25 ps step cap on the earlier filter read -89.0, -93.6,
-97.7 and -101.3 dBc at 1.0 to 2.5 us. The spur falls as the offset approaches
the point at which cp_p's net charge a cycle vanishes, which in this run lies
close to the settled offset, so the figure printed at 2.5 us lies 24 dB above
the settled spur. The 10 dB from 1.0 to 2.5 us are small against the 59 dB of
margin at tt, but a shorter run would still change the printed figure, and in a
sample whose offset passes that point late it could read below the settled
spur. The run length was therefore kept, and the run time was cut in the step
control of each case and in the gain run's windows. A run long enough to settle
(5 us) would take twice as long.

Each cut was checked by one run at tt_27C_1v80 at both settings on the same
netlists (``signoff sim signoff/gonlane.toml pump --corner tt_27C_1v80
--samples 0``):

.. list-table::
   :header-rows: 1

   * - Case
     - Before
     - After
     - Figures before
     - Figures after
   * - loop
     - 25 ps step cap
     - reltol = 2e-4, 250 ps cap
     - ref_spur_dbc -96.4, static_offset_ps 27.2
     - ref_spur_dbc -94.2, static_offset_ps 23.0
   * - ring gain
     - windows for 350 MHz, 12.5 ps step
     - windows for 450 MHz, 20 ps step
     - K_P 137.99, K_I 174.00 MHz/V
     - K_P 137.94, K_I 173.95 MHz/V
   * - calibration
     - 1 us windows, 100 ps cap
     - 0.7 us windows, 1 ns cap
     - cal_swing_ratio_up 1.0020, _dn 0.9989
     - cal_swing_ratio_up 1.0021, _dn 0.9989
   * - replay
     - 20 ps cap
     - reltol = 1e-4, 100 ps cap
     - replay_charge_ratio_p 1.021, _i 0.971, still charge -1.89 and -0.130 fC a cycle
     - replay_charge_ratio_p 1.027, _i 0.973, still charge -2.10 and -0.148 fC a cycle

The spur at tt moved by 2.1 dB. In the worst mismatch sample (sample 5), run
again with the earlier settings from the sample's own header and netlist with
SIGNOFF_SEED set as signoff sets it, the spur read -82.4 dBc against -82.3 dBc
in the Results, and the run took 3.4 CPU minutes against 1.6.

The replay's still charges moved by 0.02 to 0.2 fC a cycle. That is the
numerical spread of these small figures: with reltol = 1e-4 and a 250 ps cap the
same runs gave -2.10 and -0.165 fC and a replay_charge_ratio_i of 0.993. No
case, corner or sample was left out.

The whole bench, three corners and ten samples, took 24.6 CPU minutes
(``/usr/bin/time`` around the run of the Results, one job, on a machine shared
with other simulations at a load of about five). Before the change the bench
took 6.4 CPU minutes at tt_27C_1v80 alone, and about 80 wall minutes in the
whole CI run of commit 196d988.

.. list-table::
   :header-rows: 1

   * - Run
     - Minutes
   * - tt_27C_1v80
     - 2.9
   * - ss_125C_1v71
     - 2.9
   * - ff_n40C_1v89
     - 3.1
   * - one mismatch sample at tt, mean of ten, integer loop (before the balance-point reading)
     - 1.6
   * - whole bench (CPU)
     - 24.6
   * - pump_match, ten samples and the nominal run
     - 0.2

The per-run minutes are wall times from the run folders of that single-job run,
in which CPU and wall time agree within a few percent.

With the KLU solver (commit 8391890) the nominal run at tt_27C_1v80 took 71 s in
the loop deck, 73 s in the two replay runs, 32 s in the gain run, 18 s in the
calibration, 3 s in the sweep and 2 s in the supply ramp (file times of its run
folder). A mismatch sample took about 63 s, of which 34 s went to the gain run
and 26 s to the balance run. Two parts that no figure reads were cut at commit
75750c4:

* the centre point of the gain run, whose frequency is never printed, so the
  run steps through the other four points alone,
* the 45 ns in which each replay run held its operating point before the
  preset's release, and 9 of the 10 ns that it ran past its counted window.

Commit 9739bf7 then added the breakpoints of the balance run (section Known
limits), which cost time points of their own. ngspice's counts for these decks
(``rusage traniter tranpoints`` added to the decks of the tt_27C_1v80 folders of
both runs below, rerun one after the other on the same core) were as follows:

.. list-table::
   :header-rows: 1

   * - Deck
     - Newton iterations before
     - Newton iterations after
     - Time points before
     - Time points after
   * - gain run (nominal)
     - 24505
     - 19746
     - 5741
     - 4624
   * - replay, still run (nominal)
     - 46911
     - 45636
     - 13278
     - 12723
   * - balance run (sample 1)
     - 29132
     - 33217
     - 7878
     - 9361

At about 1.65 ms an iteration in the gain run and 1.3 ms in the others, a
nominal run saves about 11 s and a sample about 2.5 s, which comes to about
one CPU minute of a CI run with ten samples. The whole bench was timed with
``/usr/bin/time -f "%U %S %e"`` around ``taskset -c 2 signoff sim
signoff/gonlane.toml pump --corner CORNER -j 1`` (``--samples 0`` at
ff_n40C_1v89) on both commits:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU minutes at 8391890
     - CPU minutes at 9739bf7
   * - tt_27C_1v80 and ten samples
     - 12.7
     - 14.9
   * - ff_n40C_1v89
     - 4.1
     - 5.4
   * - ss_125C_1v71 and ten samples
     - not run
     - 13.9

These minutes measure the machine's load more than the change. The loop deck,
which did not change, took 71 s and 128 s of wall time at tt in the two runs
and 106 s and 124 s at ff, and the unchanged calibration took 19 s and 39 s at
ff.

The nominal figures that moved are these. Every figure of the sweep, the supply
ramp and the calibration is the same to the printed digits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ff before
     - ff after
   * - kp_mhz_per_v
     - 137.94
     - 137.938
     - 220.749
     - 220.44
   * - ki_mhz_per_v
     - 173.95
     - 173.917
     - 277.882
     - 278.077
   * - ref_spur_dbc
     - -99.881
     - -99.884
     - -104.385
     - -103.482
   * - vprop_ripple_uv
     - 13.634
     - 13.631
     - 4.827
     - 5.409
   * - static_offset_ps
     - 35.454
     - 35.605
     - 47.565
     - 47.583
   * - replay_charge_ratio_p
     - 1.0287
     - 1.0270
     - 1.0134
     - 1.0117
   * - replay_charge_ratio_i
     - 0.9781
     - 0.9760
     - 0.9861
     - 0.9869
   * - replay_still_charge_fc_p
     - -2.107
     - -2.096
     - -2.069
     - -2.061
   * - replay_still_charge_fc_i
     - -0.154
     - -0.157
     - -0.189
     - -0.190

The gain moved by 0.14 % at most (K_P at ff). The four points that both runs
share, with the same control steps between them, read frequencies that differ
by 2 to 14 ppm at tt and 8 to 25 ppm at ff, with no trend from the start of the
run, which is the spread of the frequency reading itself. The spur at ff lies in
a deep null, where its 4.8 uV of ripple moves with that gain. The replay figures
moved by less than their spread in the step settings above.

The ten samples at tt_27C_1v80 read these figures. The balance offsets moved by
0.6 to 7.7 ps, most in sample 5, whose div edge leads ref and was read on the
coarse grid before the breakpoints.

.. list-table::
   :header-rows: 1

   * - Sample
     - ref_spur_dbc before
     - ref_spur_dbc after
     - balance_offset_ps before
     - balance_offset_ps after
   * - 1
     - -87.44
     - -86.87
     - 122.2
     - 128.0
   * - 2
     - -82.76
     - -82.85
     - 215.8
     - 214.1
   * - 3
     - -102.46
     - -104.35
     - 41.7
     - 43.2
   * - 4
     - -92.87
     - -93.00
     - 10.8
     - 12.7
   * - 5
     - -86.05
     - -84.62
     - -33.1
     - -40.8
   * - 6
     - -92.89
     - -93.07
     - 30.8
     - 32.2
   * - 7
     - -97.77
     - -98.09
     - 47.1
     - 48.7
   * - 8
     - -105.45
     - -108.22
     - 37.6
     - 38.4
   * - 9
     - -89.41
     - -89.12
     - 146.0
     - 148.0
   * - 10
     - -86.72
     - -86.40
     - 2.1
     - 1.4

At ss_125C_1v71 the run of commit 9739bf7 met both rows, with the nominal spur
at -101.33 dBc and the ten samples from -102.98 to -84.93 dBc (sample 5, at
-110.1 ps). Its folders are build/signoff/pump-tt-ten-samples-before and -after,
pump-ff-nominal-before and -after, and pump-ss-ten-samples-after.

Three further cuts were looked at and not taken:

* The supply ramp deck reads the last microsecond of 5 us. Its whole run takes
  about 2 s, so a shorter hold saves under a second, and the figure still moves
  at the 1e-5 level of the current over that time (0.00079 % read at 3 us
  against 0.00061 % at 5 us, tt).
* The replay keeps 50 ns between the preset's release and the first reference
  edge, about 5 % of its time points. The filter's settling over that time was
  not measured.
* The calibration reads vpf's rest over the 50 ns before its drive starts at
  100 ns. The first 50 ns are about 3 % of that run and were kept.

Known limits
------------

At code 15 a continuous pump current would move vpf by 120 uA x 6.6 kohm =
0.79 V, beyond the compliance range, so the calibration runs at code 5, where
vpf moves 0.27 V each way at tt, 0.33 V at ss and 0.23 V at ff, with the pump
current within 0.6 % of its rated value.

The nominal loop deck of each corner reads the spur 2.5 us after its start, before
the static offset has settled (section Run time), so the printed figure lies above
the settled spur. The mismatch samples no longer run that loop. Each reads its
spur at cp_i's balance point, where the integer loop settles, in one 500 ns run in
which the divider follows a servo on cp_i's own charge (the CPU time document,
section Pump mismatch samples, and the failure note "Pump sample spur read before
the loop settled"). The divider there is a B source, whose edges the step
control cannot see, so that run puts breakpoints every 100 ps over the 600 ps
ahead of each ref edge. Without them a div edge that leads ref moved with the
time grid and the servo did not settle (failure note "Pump balance point lost on
the time grid"). The nominal loop deck has no such breakpoints. Its div edges
lag ref at the three corners (static offset 35 to 48 ps), where the breakpoint of
ref's own edge resolves them.

The follower of each pump is a single stage with its input pair in weak
inversion. At the ends of the vint range the cp_i follower is off by tens of
millivolts, which shifts the static offset of cp_i but not its current.
