Loop filter
===========

The loop filter (lpf) holds the integral capacitor C_I on vint, the proportional
network on vpf and vprop, the buffer that keeps the far end of R_P at vdda/2, and
the preset ladder that the sequencer uses to start C_I at a known voltage. All of
it is kit devices in xschem/lpf.sch (cap_mim_m3_1, res_high_po, and 1.8 V MOS of
regular and low threshold).

.. list-table:: Filter values
   :header-rows: 1

   * - Element
     - Value
     - Built from
   * - C_I
     - 10 pF
     - six 1.67 pF MIM units, vint to vss
   * - R_P
     - 6.6 kohm
     - one res_high_po, vpf to vref
   * - C_P
     - 6.7 pF
     - four 1.67 pF MIM units, vpf to vref
   * - R_3
     - 10 kohm
     - one res_high_po, vpf to vprop
   * - C_3
     - 1.8 pF
     - one MIM unit, vprop to vss

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdda, vss
     - supply
     - analog supply and ground
   * - ibias
     - input
     - 10 uA from the bias block (ib_lpf), into a PMOS diode
   * - vint
     - inout
     - C_I, driven by cp_i, the ring's integral control
   * - vpf
     - inout
     - R_P and C_P, driven by cp_p
   * - vprop
     - inout
     - vpf through R_3 and C_3, the ring's proportional control
   * - pre_lo, pre_mid, pre_hi
     - input
     - presets from the logic, active high, one at a time

Reference buffer
----------------

A separate pair of 100 kohm resistors, filtered by 1.67 pF, gives vmid = vdda/2.
A five-transistor amplifier (M4 to M8) drives a push-pull output pair that copies
vmid onto vref. vref is decoupled by 1.67 pF (C2), and the amplifier is
compensated by a 1.6 pF Miller capacitor (C1) in series with 7 kohm (R1), which
is close to 1/gm of the output pair at rest. The presets do not touch vmid or
vref.

The output pair is class AB. The PMOS M9 sits on the amplifier's output (drive)
and the NMOS M10 on its own gate node (gn). A floating pair between the two gate
nodes (M32 and M33) keeps them apart by the right amount at every corner, because
each output device closes a translinear loop with two diodes of its own type
carrying about a quarter of ib_lpf (M26 and M27 for M9, M29 and M30 for M10). The
rest current of the pair therefore follows ib_lpf at about five times the diode
current (14 uA at tt_27C_1v80 and 9 to 23 uA over the sign-off and crossed
corners, from the operating point in plain ngspice), and either device can still
drive 120 uA.

The mirror output M8 is twice M7, so at balance half of its current feeds the
floating pair and M35 takes it back out of gn. Any difference between the two
flows into the amplifier and offsets vref. M35 is 15 % narrower than half of the
tail M4 because M8 runs at a lower drain voltage than M7 and delivers less than
twice M7's current. M7 and M8 are wide (16/1 and 32/1) for a low saturation
voltage, since drive sits within 0.3 V of vdda at ff, 125 C and 1.71 V.

The output pair and the two diode stacks are low-threshold devices, because two
regular PMOS gate drops (about 1.2 V each) do not fit under 1.71 V at ss and -40
C. An earlier buffer drove M9 and M10 from one node, so its rest current was set
by vdda against the sum of the two thresholds. At that corner the pair rested at
0.7 uA and the buffer oscillated (failure note "Filter reference oscillation at
ss, -40 C and 1.71 V").

Preset ladder
-------------

Ten equal res_high_po units of about 800 ohm (W = 2 um, L = 3.7 um) run from vdda
to a foot node, with taps at 0.7, 0.5 and 0.3 of vdda (tap_hi, tap_mid, tap_lo).
The foot goes to vss through three 100 um NMOS switches in parallel, one gated
by each preset line, so the ladder draws current (225 uA at tt_27C_1v80) only while
a preset is asserted. With every preset low the ladder rests at vdda.

Each tap reaches vint through a transmission gate driven by the preset and its
complement, with L = 0.5 um on every device.

.. list-table:: Preset switches
   :header-rows: 1

   * - Tap
     - NMOS
     - PMOS
     - PMOS well
   * - tap_lo
     - 20/0.5
     - 40/0.5
     - vdda
   * - tap_mid
     - 40/0.5
     - 80/0.5
     - tap_mid
   * - tap_hi
     - 20/0.5
     - 40/0.5
     - tap_hi

Near 1.0 V neither device of a gate with its PMOS well on vdda conducts well at
ss and -40 C, because the source of each is raised against its body. The PMOS of
the middle and high gates therefore sits in its own n-well tied to its tap, which
removes its body effect at the end of the hold. With every preset low the ladder
rests at vdda, so those wells are then at vdda as before. The middle gate is
doubled for the last 0.15 V down to V_mid at that corner, where both of its
devices are in weak inversion. The low gate keeps its well on vdda, because tap_lo sits below vint
during the other presets and a well on it would be forward biased by up to
0.4 vdda.

Two junctions are forward biased for a short time by design. At the start of a
preset from vdda, the PMOS drains of the middle and high gates on vint are up to
0.85 V above their wells until C_I comes down, and during the high preset the
middle gate's drain sits about 0.2 vdda (0.35 V) above tap_mid. In the models
this is only diode current, which the ladder absorbs (the high preset settles to
0.07 % at 125 C). The vertical PNP that the drain, well and substrate form is not
modelled, so the two wells need substrate taps around them in the layout.

L stays at 0.5 um because gates of 0.15 um, even at half the width, leaked about
24 nA into C_I at ss_125C_1v71 with the taps at vdda, against the 1.5 uA of cp_i.
The foot switches pull the taps up by about 0.25 % of their share, which is
included in the settling figure below.

The sequencer holds a preset for 32 reference cycles (320 ns) with the pumps off.
C_I must be within 1 % of its preset share of vdda at the end of that hold from
either rail (project row preset_settle).

Verification
------------

Four decks drive the filter with the bias block on transistors.

The lpf bench (benches/lpf_preset.sp, a signoff deck bench) runs six slots of
700 ns. In each slot a kit switch in the testbench holds vint on one rail for 200
ns and lets go, and one preset is then asserted for 320 ns from the logic through
200 ohm with 100 ps edges. The slots cover lo, hi and mid, each from vss and from
vdda, with the off pump outputs on vint and vpf. The bench prints the error of vint
from its share of vdda 0.5 ns before each preset falls, and the worst of the six
as preset_error_pct. It also prints the step on vint when the last preset is
released (release_step_mv) and the drift in the microsecond after it
(drift_mv_per_us).

benches/lpf_check.sp checks the reference against DC and stepped loads on vpf and
the presets over 4 us each. Its measurement code is tested on stand-ins with known
answers in tests/test_lpf_check.py.

The lpf_vref bench (benches/lpf_vref.sp, a signoff deck bench) measures the
buffer's loop gain with its real load, which is R_P, C_P, R_3 and C_3 with the
pfd, cp_i and cp_p on transistors and idle. A 1 uA AC current is injected into
vmid, and because the buffer is a unity-gain follower its loop gain is
vref / (vmid - vref). The bench repeats the AC run at rest and with 2, 40 and 120
uA sunk and sourced through R_P, and prints the crossover and phase margin at
rest (vref_crossover_mhz, vref_rest_margin_deg) and the worst margin of the seven
(vref_margin_deg). Project row vref_margin holds that worst margin to at least
45 degrees. Near DC the measured ratio is limited by the common-mode rejection of
the amplifier, so only its crossover region is read. A run takes 7 to 35 CPU
seconds a corner, the longest at -40 C and 1.89 V.

benches/lpf_vref_pulses.sp runs the same circuit for 900 ns with cp_p at code 5
and the pfd fed a 100 MHz reference and a divider signal, both testbench sources
behind 50 ohm, so both pumps give their reset pulses every cycle. The divider runs 1 ns late for ten cycles from
300 ns and 1 ns early for ten cycles from 600 ns. vref is sampled at the end of
every reference cycle, clear of the pulses. The deck prints the spread of the
samples over the 200 ns before the first kick (vref_wander_mv), the largest
step that the kicks leave (vref_kick_mv) and the time after the end of each kick
until vref stays within 0.5 mV of its final value (vref_settle_ns). It takes about
two CPU minutes a corner and is not in CI. The measurement code of both decks is
tested on stand-ins with known answers in tests/test_lpf_vref.py.

Results
-------

The runs below are on the schematic of commit d91d98f with the class-AB buffer, through a scratch
configuration that includes signoff/gonlane.toml, adds the four crossed corners
and lists lpf_check and lpf_vref_pulses as deck benches (``signoff sim CONFIG
BENCH --corner CORNER -j 1``, run folders build/signoff/lpf-CORNER,
lpf-check-CORNER, lpf-vref-CORNER and lpf-pulses-CORNER). The crossed corners
are ss at -40 C and 1.71 V with res and cap high (ss_n40C_1v71), ff at 125 C and
1.71 V with res and cap low (ff_125C_1v71), ss at 125 C and 1.71 V with res and
cap low (ss_125C_1v71_rclow), and ff at -40 C and 1.89 V with res and cap high
(ff_n40C_1v89_rchigh).

.. list-table:: lpf bench
   :header-rows: 1

   * - Corner
     - preset_error_pct
     - worst slot
     - release_step_mv
     - drift_mv_per_us
   * - tt_27C_1v80
     - 0.26
     - lo from vdda
     - 0.97
     - 0.00
   * - ss_125C_1v71
     - 0.31
     - lo from vdda
     - 1.27
     - -0.02
   * - ff_n40C_1v89
     - 0.19
     - lo from vss
     - 0.33
     - 0.00
   * - ss_n40C_1v71
     - 0.46
     - hi from vss
     - 0.90
     - 0.00
   * - ff_125C_1v71
     - 0.37
     - lo from vdda
     - 1.06
     - -0.04
   * - ss_125C_1v71_rclow
     - 0.40
     - lo from vdda
     - 1.69
     - -0.03
   * - ff_n40C_1v89_rchigh
     - 0.15
     - lo from vdda
     - 0.25
     - 0.00

These figures are the same as with the earlier buffer, because the presets do
not touch vref. The leakage of the off switches was measured before the buffer
change by a DC sweep in plain ngspice on the netlists and corner models of the
lpf runs (scratch decks in build/work/lpfcold), with every preset low and vint
forced from 0.2 to 1.6 V. It is at most 0.015 nA at tt_27C_1v80 and
ff_n40C_1v89, 0.22 nA at ss_125C_1v71 and at most 0.22 nA at every crossed
corner, drawn out of C_I by the junctions on vint.

.. list-table:: lpf_vref, buffer loop gain
   :header-rows: 1

   * - Corner
     - vref_crossover_mhz
     - vref_rest_margin_deg
     - vref_margin_deg
   * - tt_27C_1v80
     - 10.2
     - 68.0
     - 67.0
   * - ss_125C_1v71
     - 8.1
     - 75.4
     - 73.9
   * - ff_n40C_1v89
     - 13.1
     - 65.2
     - 64.5
   * - ss_n40C_1v71
     - 6.7
     - 59.0
     - 57.4
   * - ff_125C_1v71
     - 15.5
     - 78.5
     - 73.4
   * - ss_125C_1v71_rclow
     - 14.9
     - 74.5
     - 73.5
   * - ff_n40C_1v89_rchigh
     - 7.3
     - 68.3
     - 67.8

The same deck run on the earlier buffer (plain ngspice on the netlist of that
schematic with the same corner models and start-up settings, scratch decks in
build/work/lpf/old) gives the margins below. The cold crossing is the only corner
where it fails, and there it oscillates.

.. list-table:: lpf_vref on the earlier buffer
   :header-rows: 1

   * - Corner
     - vref_crossover_mhz
     - vref_rest_margin_deg
     - vref_margin_deg
   * - tt_27C_1v80
     - 13.2
     - 58.6
     - 58.5
   * - ss_125C_1v71
     - 10.7
     - 66.8
     - 66.3
   * - ff_n40C_1v89
     - 16.8
     - 54.3
     - 54.3
   * - ss_n40C_1v71
     - 4.6
     - -4.4
     - -4.4
   * - ff_125C_1v71
     - 19.1
     - 64.0
     - 62.5
   * - ss_125C_1v71_rclow
     - 17.9
     - 56.0
     - 55.5
   * - ff_n40C_1v89_rchigh
     - 10.0
     - 64.8
     - 64.8

.. list-table:: lpf_check
   :header-rows: 1

   * - Corner
     - ref_offset_mv
     - ref_sink40_mv
     - ref_source40_mv
     - ref_sink120_mv
     - ref_source120_mv
     - ref_step_settle_ns
     - lpf_supply_ua
   * - tt_27C_1v80
     - 0.0
     - 0.90
     - -1.36
     - 1.32
     - -2.84
     - 135
     - 61.7
   * - ss_125C_1v71
     - -1.4
     - 1.07
     - -1.72
     - 1.61
     - -3.61
     - 183
     - 62.2
   * - ff_n40C_1v89
     - 1.6
     - 0.79
     - -1.15
     - 1.16
     - -2.42
     - 97
     - 64.8
   * - ss_n40C_1v71
     - 0.4
     - 1.09
     - -1.28
     - 1.48
     - -2.54
     - 203
     - 42.7
   * - ff_125C_1v71
     - 1.3
     - 1.14
     - -1.69
     - 1.81
     - -3.77
     - 91
     - 94.7
   * - ss_125C_1v71_rclow
     - 0.2
     - 1.02
     - -1.38
     - 1.65
     - -3.18
     - 85
     - 97.8
   * - ff_n40C_1v89_rchigh
     - 2.0
     - 0.85
     - -1.36
     - 1.21
     - -2.70
     - 217
     - 43.6

The preset settling to 3 mV in lpf_check is unchanged at 0.09 to 0.29 us. The
filter draws 61.7 uA at tt_27C_1v80 at rest, against 50.1 uA with the earlier
buffer, and 42.7 to 97.8 uA over the other corners (55.6 uA and 50.5 uA at
ss_125C_1v71 and ff_n40C_1v89 before). This is the buffer with its bias mirrors
and the 10 uA of ib_lpf in M1. The supply current follows ib_lpf, which is 1.6 to
1.7 times its nominal value at the corners with low resistors.

.. list-table:: lpf_vref_pulses
   :header-rows: 1

   * - Corner
     - vref_wander_mv
     - vref_kick_mv
     - vref_settle_ns
   * - tt_27C_1v80
     - 0.009
     - 7.1
     - 40
   * - ss_125C_1v71
     - 0.010
     - 8.3
     - 60
   * - ff_n40C_1v89
     - 0.007
     - 7.0
     - 30
   * - ss_n40C_1v71
     - 0.026
     - 8.0
     - 60
   * - ff_125C_1v71
     - 0.008
     - 10.4
     - 40
   * - ss_125C_1v71_rclow
     - 0.010
     - 11.6
     - 30
   * - ff_n40C_1v89_rchigh
     - 0.007
     - 5.9
     - 60

After each kick vref comes back within 0.5 mV in 30 to 60 ns, and it overshoots
by about 6 % of the step at ss_n40C_1v71. The same deck on the earlier buffer, in
plain ngspice as above, gives 0.007 mV, 7.0 mV and 50 ns at tt_27C_1v80, but at
ss_n40C_1v71 vref already wanders by 4.7 mV before the first kick, moves by 56.6
mV and never settles within the 210 ns window.

The pump bench was run at tt_27C_1v80 on signoff/gonlane.toml with ``--samples
0`` (run folder build/signoff/lpf-pump-tt). Its integer loop gives a reference
spur of -99.9 dBc and a static offset of 35.2 ps, and the calibration swings are
within 0.3 % of I_P R_P (cal_swing_ratio_up 1.001, cal_swing_ratio_dn 0.997). The
same bench with the earlier filter netlist in an otherwise identical scratch
configuration (run folder build/signoff/lpf-pump-tt-oldlpf) gives -98.6 dBc, 33.1
ps, 1.001 and 0.996. The run at the cold crossing, where the integer loop now
locks, is recorded with the pump bench's other crossed corners.

The filter has not been drawn or extracted and has had no mismatch run.
