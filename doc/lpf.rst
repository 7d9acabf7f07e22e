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

Each tap reaches vint through a transmission gate of 20/0.5 NMOS and 40/0.5 PMOS,
driven by the preset and its complement. The source resistance seen by C_I is
about 2 kohm at the middle tap. L stays at 0.5 um because gates of 0.15 um, even at
half the width, leaked about 24 nA into C_I at ss_125C_1v71 with the taps at vdda,
against the 2 uA of cp_i. The foot switches pull the taps up by
about 0.25 % of their share, which is included in the settling figure below.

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

From ``signoff sim signoff/gonlane.toml lpf --corner CORNER`` on the schematic.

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
     - -1.14
     - 0.00
   * - ss_125C_1v71
     - 0.31
     - lo from vdda
     - -0.79
     - -0.02
   * - ff_n40C_1v89
     - 0.19
     - lo from vdda
     - -1.49
     - 0.00

From benches/lpf_check.sp through a scratch signoff configuration that lists it
as a deck bench.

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
     - 0.17
   * - ss_125C_1v71
     - 3.00
     - -3.28
     - 55.6
     - 0.18
   * - ff_n40C_1v89
     - 2.18
     - -2.47
     - 50.5
     - 0.16

At ss, -40 C and 1.71 V, a crossed corner outside the sign-off set, the
transmission gates have a dead zone near 1.0 V and the mid and 0.7 vdda presets
miss the 1 % limit by far (17.7 %). The crossed runs are recorded with the other
block benches at crossed corners. The filter has not been drawn or extracted and
has had no mismatch run.
