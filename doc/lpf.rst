Loop filter
===========

The loop filter (lpf) holds the integral capacitor C_I on vint, the proportional
network on vpf and vprop, the buffer that keeps the far end of R_P at vdda/2, and
the preset ladder that the sequencer uses to start C_I at a known voltage. All of
it is kit devices in xschem/lpf.sch (cap_mim_m3_1, res_high_po, 1.8 V MOS).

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
A five-transistor amplifier with a push-pull output copies it onto vref, which is
decoupled by 1.67 pF and compensated by a 0.8 pF Miller capacitor with a 3.6 kohm
nulling resistor. The output rests at 10 to 17 uA and sources or sinks 120 uA.
The presets do not touch vmid or vref.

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
24 nA into C_I at ss_125C_1v71 with the taps at vdda, against the 2 uA of cp_i.
The foot switches pull the taps up by about 0.25 % of their share, which is
included in the settling figure below.

The sequencer holds a preset for 32 reference cycles (320 ns) with the pumps off.
C_I must be within 1 % of its preset share of vdda at the end of that hold from
either rail (project row preset_settle).

Verification
------------

Two decks drive the filter with the bias block on transistors.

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

Results
-------

From ``signoff sim signoff/gonlane.toml lpf --corner CORNER -j 1 --out
build/signoff/lpfcold-CORNER`` on the schematic with the preset switches above.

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

The leakage of the off switches was measured by a DC sweep in plain ngspice on
the netlists and corner models of the runs above (scratch decks in
build/work/lpfcold), with every preset low and vint forced from
0.2 to 1.6 V. It is at most 0.015 nA at tt_27C_1v80 and ff_n40C_1v89 and 0.22 nA
at ss_125C_1v71, drawn out of C_I by the junctions on vint.

From benches/lpf_check.sp through a scratch signoff configuration that lists it
as a deck bench (bench lpfcheck, ``-j 1 --out build/signoff/lpfcold-check-CORNER``),
with the preset switches above.

.. list-table:: lpf_check
   :header-rows: 1

   * - Corner
     - ref_sink120_mv
     - ref_source120_mv
     - lpf_supply_ua
     - preset_settle_us (to 3 mV)
   * - tt_27C_1v80
     - 2.52
     - -2.88
     - 50.1
     - 0.12
   * - ss_125C_1v71
     - 3.00
     - -3.28
     - 55.6
     - 0.15
   * - ff_n40C_1v89
     - 2.18
     - -2.47
     - 50.5
     - 0.10

The lpf bench was also run at four crossed corners outside the sign-off set,
and these runs are recorded with the other block benches at crossed corners. The
worst is 0.46 % at ss, -40 C and 1.71 V, for the high preset from vss. The
leakage into C_I is at most 0.22 nA at every crossed corner, and the release step
at most 1.69 mV. The filter has not been drawn or extracted and has had no
mismatch run.
