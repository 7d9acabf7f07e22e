Logic
=====

The logic of Gonlane is synthesisable SystemVerilog in rtl/, with gonlane_logic as its top. It runs in two clock
domains. clk_ref is the 100 MHz reference and clocks the registers, the sequencer, the monitor's windows and the
lock detector's windows. clk_div is the divider output and clocks the modulator, the monitor's edge counter and the
reference watchdog. The asynchronous reset rst_n reaches each domain through its own synchroniser, so a register
write is taken from the third rising reference edge after rst_n rises.

.. list-table::
   :header-rows: 1

   * - unit
     - file
     - domain
     - function
   * - regs
     - rtl/regs.sv
     - clk_ref
     - register block, refusal of illegal words, read-back
   * - seq
     - rtl/seq.sv
     - clk_ref
     - start-up sequencer: bias wait, preset hold, band search, gain calibration, loop release
   * - monitor
     - rtl/monitor.sv
     - both
     - 10-bit count of clk_div edges in back-to-back windows of 64 or 128 reference cycles
   * - mash
     - rtl/mash.sv
     - clk_div
     - HK-MASH 1-1-1 modulator and the divider ratio D
   * - lockdet
     - rtl/lockdet.sv
     - both
     - lock and loss of lock from closed-loop windows, phase probe in both modes, reference watchdog
   * - gray_counter
     - rtl/gray_counter.sv
     - both
     - clk_div edge counter in Gray code, two flops on the rising or falling clk_ref edge, binary count out; one
       instance each in monitor (10 bits, rising) and lockdet (9 bits, falling)
   * - reset_sync
     - rtl/reset_sync.sv
     - each
     - reset asserted at once and released on the second clock edge

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - dir
     - description
   * - clk_ref, clk_div
     - in
     - reference and divider output
   * - rst_n
     - in
     - asynchronous reset, active low
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - in
     - register write, taken on the rising clk_ref edge; inputs change on the falling edge
   * - reg_rdata[7:0]
     - out
     - read-back of the register at reg_addr, combinational
   * - d[3:0]
     - out
     - divider ratio, 4 while the modulator is stopped, N + y while it runs (N - 1 or N + 1 for one cycle during a
       phase probe); changes on the rising clk_div edge
   * - band[3:0], ip[3:0]
     - out
     - ring band and proportional pump code, from BAND and IP
   * - pre_mid
     - out
     - holds C_I at V_mid from the start of a search until the release, and after a failed calibration
   * - pre_lo, pre_hi
     - out
     - always low
   * - loop_en
     - out
     - high while the loop is closed; low holds the detector in reset and turns both pumps off
   * - cal_up, cal_dn
     - out
     - with loop_en low, drive the proportional pump fully UP or fully DN; never high together
   * - locked, lol, cal_fail
     - out
     - status

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - name
     - bits
     - reset
     - notes
   * - 0
     - CTRL
     - start[3], preset[2], frac_en[1], enable[0]
     - 0
     - writing start = 1 with enable starts the sequencer and clears lol, cal_done, cal_fail and bad_word
   * - 1
     - NINT
     - n[3:0]
     - 7
     - a byte outside 6 to 8 is refused, and 8 while F > 0
   * - 2
     - FRAC
     - f[6:0]
     - 0
     - a byte above 126 is refused, and any F > 0 while N = 8
   * - 3
     - BAND
     - band[3:0]
     - 8
     - preset or found band; a byte above 15 is refused
   * - 4
     - IP
     - ip[3:0]
     - 5
     - preset or calibrated I_P code; 0 and a byte above 15 are refused
   * - 5
     - STATUS
     - bad_word[4], cal_fail[3], cal_done[2], lol[1], locked[0]
     - 0
     - read only
   * - 6
     - COUNT0
     - count[7:0]
     - 0
     - last monitor count, read only
   * - 7
     - COUNT1
     - count[9:8]
     - 0
     - read only

A refused word leaves the register unchanged and sets bad_word, which stays set until start is written. Writes to
STATUS, COUNT0, COUNT1 and to addresses 8 to 15 are ignored.

F > 0 with N = 8 would place the output above 800 MHz. N and F are checked together on every write to NINT or FRAC,
with the value being written in place of the stored one, so the refusal does not depend on the order of the writes.
frac_en does not enter the check, because a word refused in integer mode cannot then be taken into fractional mode by
a CTRL write. A CTRL write with start set is checked against the stored N and F again.

From the start write to the release of the loop, and from a start written during the bias wait, the words belong to
the sequencer (the seq output busy). A write to CTRL, NINT, FRAC, BAND or IP in that time is refused, because the
targets of the search and the calibration are computed from N and F in PRESET while the modulator takes them at the
release. A CTRL write that clears enable or start is the exception. It is always taken and stops the sequence, with
the loop open, D = 4 and pre_mid low. The failed state after cal_fail and the closed loop count as idle, so the words
can be written again and the sequencer restarted by a start write.

Start-up sequence
-----------------

After reset the sequencer counts the bias start-up. A write of CTRL with enable and start (0x0b in fractional mode)
then runs the sequence below, and a start written during the bias wait is kept until the wait is over. While the
loop is open during a search or calibration, pre_mid holds C_I at V_mid, loop_en is low and the divider counts at
D = 4, which the monitor's targets assume. After reset, with enable low and during a preset start, pre_mid is low and
C_I is left where it is.

.. list-table::
   :header-rows: 1

   * - state
     - length (reference cycles)
     - loop_en
     - cal_up, cal_dn
     - D
     - action
   * - BIAS
     - BIAS_WAIT
     - 0
     - 0, 0
     - 4
     - waits for the bias; entered at reset
   * - IDLE
     - until enable and start
     - 0
     - 0, 0
     - 4
     -
   * - PRESET
     - PRESET_HOLD
     - 0
     - 0, 0
     - 4
     - lets the preset ladder settle before any count
   * - SEARCH
     - 71 a band, 4 or 5 bands, and 1
     - 0
     - 0, 0
     - 4
     - binary band search, BAND follows the band under test
   * - GAIN_UP
     - 289
     - 0
     - 1, 0
     - 4
     - IP = CAL_CODE, count over two long windows
   * - GAIN_DOWN
     - 289
     - 0
     - 0, 1
     - 4
     - count over two long windows
   * - SCALE
     - CODE_STEPS + 3
     - 0
     - 0, 0
     - 4
     - scales the code and writes IP
   * - RELEASE
     - GAIN_SETTLE, or PRESET_HOLD for a preset start
     - 0
     - 0, 0
     - 4, then N + y
     - starts the modulator MOD_LEAD cycles before the end
   * - CLOSED
     - until enable falls or start is written
     - 1
     - 0, 0
     - N + y
     - pre_mid low, lock detector running
   * - FAILED
     - until enable falls or start is written
     - 0
     - 0, 0
     - 4
     - cal_fail high

With CTRL.preset set, start takes the sequencer straight to RELEASE for PRESET_HOLD cycles, from BIAS or IDLE alike,
BAND and IP keep the values written and cal_done stays low. pre_mid stays low, so C_I keeps its voltage through the
hold and a loop re-closed from stored codes starts at its old lock voltage. This fast re-lock is meant for an IP whose bias has been powered for longer
than the bias start-up. loop_en rises on the 33rd rising reference edge after the edge that takes the start write,
and the modulator is started on the 25th. D leaves 4 on the fourth clk_div edge after that, so the divider counts
N + y before the detector is released. enable low returns the sequencer to IDLE at once, with the loop open and D = 4,
and so does start low in any state from PRESET to RELEASE.

In tb_seq (Icarus, start written right after reset) the states were entered at these reference cycles from the
release of rst_n: PRESET 259, SEARCH 291, GAIN_UP 576 (647 when band 0 is measured), GAIN_DOWN 865, SCALE 1154,
RELEASE 1174 and CLOSED 1206, at every code. locked rose 316 cycles after the release, with the testbench's loop
locked from the first cycle. model/sequence.py gives the same count from the localparams, and
tests/test_logic_rtl.py compares the two.

Timing constants
----------------

The constants are localparams, and the lock-time model reads them from the RTL.

.. list-table::
   :header-rows: 1

   * - localparam
     - file
     - value
     - purpose
   * - BIAS_WAIT
     - seq.sv
     - 256 (2.56 us)
     - bias start-up of at most 2 us, with margin
   * - PRESET_HOLD
     - seq.sv
     - 32 (320 ns)
     - five time constants of the preset ladder at ss
   * - MOD_LEAD
     - seq.sv
     - 8 (80 ns)
     - modulator start ahead of loop_en, four slow divider cycles with margin
   * - BAND_SETTLE
     - seq.sv
     - 4 (40 ns)
     - band switch and the monitor's two-cycle synchroniser before a window
   * - GAIN_SETTLE
     - seq.sv
     - 32 (320 ns)
     - vprop settling after a pump swing, more than five R_P C_P at ss
   * - SEARCH_WINDOW
     - seq.sv
     - 64
     - monitor window of the band search
   * - GAIN_WINDOW, GAIN_WINDOWS
     - seq.sv
     - 128, 2
     - two back-to-back long windows make each 256-cycle gain count
   * - BAND_WINDOW
     - seq.sv
     - 16
     - a band is accepted within 1/16 of the target count
   * - CAL_CODE
     - seq.sv
     - 5
     - design-point I_P code used by the calibration
   * - GAIN_TARGET
     - seq.sv
     - 330
     - see Gain calibration
   * - CODE_STEPS
     - seq.sv
     - 17
     - code steps of the scaling, made whatever the code
   * - OPEN_RATIO
     - gonlane_logic.sv
     - 4
     - D while the modulator is stopped
   * - WINDOW, LOCK_WINDOWS, REF_TIMEOUT
     - lockdet.sv
     - 64, 4, 16
     - lock windows, windows to lock, watchdog in clk_div cycles

Band search
-----------

Band codes rise with frequency. With C_I at V_mid, the pumps off and D = 4, the search counts one window of
SEARCH_WINDOW cycles in each band that it tries. In PRESET the sequencer builds the ratio R = 127 N + F (F reads as 0
with frac_en low) and the target T = SEARCH_WINDOW R. A count c is compared as S = 127 D c, so both are whole
numbers. The rule is exact:

1. The first trial is band 8, and found starts at 0.
2. After each count, found takes the trial band if S <= T (the band is not faster than the target). The next trial
   is found with the next lower bit set, down to bit 0, so four windows try bands 8, then 4 or 12, and so on.
3. If found is still 0 after the fourth window (every trial was too fast), band 0 is counted in a fifth window.
4. Every trial keeps its error |S - T|. The band with the smallest error is chosen, and an equal error keeps the
   earlier trial. The band above the fastest band that is not too fast is always among the trials, so the neighbour
   check needs no window of its own.
5. The chosen band is written to BAND. If 16 times its error (BAND_WINDOW) exceeds T, the sequencer stops in FAILED
   with that band in BAND.

Every decision is registered. The count is latched into S on the cycle that the monitor presents it, as 128 D c - D c
with one subtractor. On the next cycle T - S and S - T are registered, and on the one after the sign of T - S, the
comparison with the best error and the next band are decided. The test of rule 5 takes one more cycle. A band
therefore takes BAND_SETTLE + SEARCH_WINDOW + 3 cycles, and the search one more than four or five of these. T and the
gain numerator are built in PRESET by one adder each, the numerator bit by bit over the 9 bits of GAIN_TARGET, so no
clk_ref path holds more than one adder. SEARCH_WINDOW, BAND_WINDOW and OPEN_RATIO must stay powers of 2, because
their products are wired as shifts.

Gain calibration
----------------

IP is set to CAL_CODE and the proportional pump is driven fully UP, then fully DN, into R_P with C_I held, each for
GAIN_SETTLE cycles and then two windows of 128 cycles. The difference of the two counts over 2.56 us at D = 4 is

    difference = 2 K_P I_P R_P x 2.56 us / 4 = 1.28 us x K_P I_P R_P

with K_P I_P R_P in Hz. The design point K_P I_P R_P / (N + F/127) = 2 pi 0.509 MHz gives a target difference of
4.09 (N + F/127), and the code is scaled in proportion:

    code = floor((GAIN_TARGET (127 N + F) + 1024 difference) / (2048 difference))

which is the rounded quotient GAIN_TARGET (127 N + F) / (2048 difference), halves rounded up. GAIN_TARGET =
round(2048 x CAL_CODE x 2 pi 0.509 MHz x 1.28 us / 127) = 330. The difference is registered first, and the division
is made by repeated addition over CODE_STEPS cycles, one trial code a cycle, whatever the result, so the scaling
always takes CODE_STEPS + 3 cycles. A rounded 16 is taken as 15, the strongest code. A difference of 0 or less, or a
rounded code of 0 or 17 and above, stops the sequencer in FAILED with IP at CAL_CODE. Otherwise IP takes the code,
cal_done is set and the loop is released. model/calibration.py holds the same rule.

At code 14 and 15 the difference is only about 10 counts at 700 MHz, so one count moves the code by about 10 %. The
count can read one or two low from the filter's settling loss, and a loop that needs code 14 or 15 then rounds to 16,
which is why 16 is taken as 15 rather than refused.

The design point is 0.509 MHz rather than the architecture's 0.6 MHz because the swing reads K_P as its secant at
V_mid, 6 to 32 % below the slope there, while the loop runs at its lock point, where K_P can be up to 51 % above the
secant. The calibrated loops therefore cross over above the design point and land on codes 2 to 4. In the loop
model, with the block runs at the three corners and at fast transistors, 125 C and 1.71 V, every calibrated loop keeps
its bandwidth and phase margin within the specification's limits for GAIN_TARGET from 303 to 356, and 330 lies in the
middle of that range. The Loop model document gives the loops under Design point.

Lock detection and watchdog
---------------------------

The lock detector runs while loop_en is high. Its windows of 64 reference cycles close on the falling clk_ref edge,
clear of the divider edges that the modulator moves by up to 3.3 ns, and a locked loop counts exactly 64 clk_div
edges in each. locked rises after four such windows in a row, following one window that primes the count, and falls
on any other count. Once locked has risen, any other count raises lol, and so does the watchdog when clk_div sees
no clk_ref edge for 16 of its cycles. lol stays high until start is written.

In integer mode a window must also pass a phase probe before it counts towards lock. The exact count alone cannot
reject a loop whose vint has railed, because the proportional path still holds the frequency with a standing UP or
DN duty, and the divider edge then sits a fixed time after or before the reference edge. At the start of every
window, until locked rises, the detector sets D to N - 1 and, two divider cycles later, to N + 1, which moves two
divider edges one VCO period early and then returns them. The next window uses N + 1 first and moves them late.
clk_ref is sampled two divider edges after D leaves N, on an edge that is moved whether the divider takes a new
ratio at its next output edge or at the one after. It must be low for an early probe and high for a late one. A
window whose probe fails, or is not answered before the window ends, resets the run of windows. A standing lag of
more than one VCO period (1.43 ns at 700 MHz) in either direction therefore never locks, while a healthy loop,
whose divider edge sits near the reference edge, passes with about a VCO period of margin on each side. The probe
stops once locked has risen, so a locked loop in integer mode carries no added spur.

In fractional mode the modulator already moves the divider edges by up to 3.3 ns, which would hide a one-period
probe on most edges. The probe is therefore made only on an edge whose modulator phase, the running sum of
127 y - F, lies within a quarter VCO period of its mean -F/127. That holds on 24.6 to 25.3 % of edges, with gaps
of at most 91. Every move and return keeps N + y + shift within 3 to 12, and a return that would leave it waits
for an edge that allows it. No probe is made in the priming window, so the first 64 divider cycles after the
release carry the modulator's ratios alone. The watchdog samples a toggle of the falling clk_ref edge, because on
the rising edge it raised a false lol on a locked fractional loop.

The band and I_P code are chosen at start-up and are not followed afterwards. A later change of temperature or
supply within the specified ranges can leave the chosen band with no lock point. The loop then slips and raises lol,
and start must be written again, with CTRL.preset clear, to repeat the search and calibration.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1

   * - signal
     - from, to
     - method
   * - divider edge count (monitor, lockdet)
     - clk_div to clk_ref
     - gray_counter, Gray-coded count taken through two flops, one count of error at most per sample
   * - mod_run
     - clk_ref to clk_div
     - two flops in mash
   * - N, F, frac_en
     - clk_ref to clk_div
     - static while the modulator runs, taken once after mod_run has passed its two flops
   * - reference toggle (watchdog)
     - clk_ref to clk_div
     - two flops
   * - "locked has risen" flag
     - clk_ref to clk_div
     - two flops
   * - watchdog flag
     - clk_div to clk_ref
     - two flops, masked by the clk_ref flag so that start clears lol at once
   * - probe request and direction
     - clk_ref to clk_div
     - request toggle through two flops, direction held until the answer
   * - probe answer and result
     - clk_div to clk_ref
     - answer toggle through two flops, result held from the edge that toggles it
   * - clk_ref sampled by the probe
     - clk_ref to clk_div
     - one flop on the moved edge, a VCO period from the reference edge in a healthy loop, and a whole clk_div
       cycle to settle before it is used
   * - rst_n
     - pin to each domain
     - reset_sync

Verification
------------

The testbenches in rtl/tb/ are self-checking and print their checks and failures. tests/test_logic_rtl.py runs them
in Icarus and in Verilator and lints the RTL with the wrapper under Verilator -Wall. tests/test_logic_hkmash.py
compares the modulator with tools/hkmash.py, tests/test_hkmash.py checks the model, tests/test_logic_cosim.py runs the
co-simulated library in ngspice and tests/test_logic_reset.py runs the reset bench.

.. list-table::
   :header-rows: 1

   * - testbench
     - what is checked
   * - tb_seq
     - every state in both modes with their order, the bias wait before the search, the length of the search and of
       the scaling, searches that end below and above the target and at band 0 and band 15, integer mode, codes 3, 5
       and 8 from three pump gains, every code from 1 to 15 and a rounded 16 taken as 15, each code equal to the rule
       applied to the sequencer's own difference, cal_fail with no fitting band above and below the bank and with
       scaled codes of about 0.4 and 19, loop open with D = 4 after a failure, the preset hold of 32 cycles from reset
       and after the bias wait, the modulator's lead of 8 cycles, CTRL, NINT, FRAC, BAND and IP refused in every state
       from PRESET to RELEASE and in a bias wait with start pending while the start runs on to the same band and
       code, CTRL writes that clear start or enable taken and stopping the search and the calibration, words taken
       and a restart after cal_fail, enable low, lock after release, watchdog lol with the reference stopped, cal_up
       and cal_dn never together and never with loop_en
   * - tb_monitor
     - counts within one of the expected value at 412.5 MHz in windows of 128 cycles (528, no wrap) and 64 cycles,
       and at five other frequencies up to a count of 998
   * - tb_mash
     - y within -3 to 4, D = N + y and within 3 to 12 every cycle, D = 4 while stopped, 127 times the running sum of
       y within 516 of F times the cycles over 20000 cycles for nine words, integer mode, words taken only at run
   * - tb_mash_dump
     - y and D equal tools/hkmash.py bit for bit over 131000 cycles for F = 1, 2, 64, 100, 37 and 126
   * - tb_regs
     - reset values, accepted and refused NINT, FRAC, BAND and IP words, IP = 0 refused, F > 0 with N = 8 refused
       in either order with frac_en low and high, a start refused on a forced N = 8 with F = 5, bad_word, read-only
       STATUS, pre_mid and loop_en around a preset start, every word refused in the preset hold and a CTRL write
       that clears start taken there, words taken and a restart after a failed search, asynchronous reset
   * - tb_lockdet
     - a loop 1 % slow or fast never locks, a healthy start locks without lol, a missing edge raises a sticky lol,
       start clears it, a removed reference raises lol, no watchdog lol before lock; in integer mode with the
       divider following D, a lag of 0.3 ns locks with the probe running before lock and not after, and standing
       lags of 1.7, 3.7, 7.0 and -3.7 ns never lock; in fractional mode the same lags of 1.7, 3.7, 7.0 and -3.7 ns never lock and 0.3 ns locks, every probed edge lies within a quarter period of its target, and over 1950 windows at N = 6 with F = 1, 37, 64 and 100 D stays in 3 to 12
   * - tb_reset
     - no output bit unknown during reset with no clock edge, or after release at any read address

On the model, tests/test_hkmash.py finds for F = 1, 2, 64 and 100 a period of exactly 127^3 cycles, a mean of
exactly F/127 over it, y within -3 to 4, and no line of the spectrum more than 15 dB above the third-order floor
(tools/hkmash.py line_excess_db, Hann segments of 2^15 cycles averaged over one period, lines from 10 kHz to
50 MHz). The highest lines stood 2.1, 1.9, 2.8 and 1.2 dB above the floor. With the carry fed back in the first stage
alone, the same measure gives 48.2, 36.2, 42.1 and 17.2 dB, at f_ref/127 (2 f_ref/127 for F = 2).

Each new check of tb_seq and tb_regs has a deliberate bug in tests/cases/ that tests/test_logic_rtl.py applies to a
copy of rtl/ and that the testbench named with it must fail: the failed state counted as busy, a rounded 16 ending in
cal_fail, one more settle cycle a band (which also breaks the agreement with model/sequence.py), IP = 0 taken, N = 8
checked on FRAC writes alone, NINT taken while busy, and a CTRL write that clears start refused while busy.

Four deliberate bugs of the lock detector in tests/cases/ (the probe taken as passed, the probe on any edge, the
room flags ignored, the watchdog on the rising edge) are applied to a copy of rtl/ by tests/test_logic_rtl.py, and
tb_lockdet must print the failure named with each.

The logic bench around the models of ring, pumps, filter and divider, and the OpenROAD flow, are not part of these
tests.

Timing
------

tools/logic_timing.sh (make timing) maps rtl/*.sv onto sky130_fd_sc_hd cells with Yosys, each module on its own
through a delay-driven ABC script with gate sizing (tools/logic_timing.abc), and times the flattened netlist in
OpenSTA with the kit's ss_100C_1v60 Liberty, a 5 % derate (0.95 early, 1.05 late) and ideal clocks. It models no
placement, wiring or clock tree, and the ports carry no input or output budgets, which the stock flow adds. It
prints each clock's worst setup and hold slack with the register at the endpoint and the number of failing endpoints
by unit, and it fails when any of those lines is missing from the report. It is not part of CI.

.. list-table::
   :header-rows: 1

   * - clock
     - period
     - registers timed
   * - clk_ref
     - 10 ns
     - every clk_ref register, on both edges
   * - clk_div
     - 3.5 ns
     - every clk_div register
   * - clk_div_open
     - 2.0 ns
     - the divider at D = 4 in the fastest band at ff, while the loop is open: every clk_div register except the
       modulator's datapath and the probe's divider side, which hold still then
   * - monitor_count, lockdet_count
     - 7.0 ns, and 4.0 ns from clk_div_open
     - the upper stages of each Gray counter, generated clocks on the falling edge of its first stage

The modulator meets 3.5 ns because D is picked by the probe's shift from three ratios registered with y, and because
every term of y except the newest third-stage carry is registered an edge ahead, so that carry only selects between
results made in advance. Each ratio still reaches the divider on the same clk_div edge as before, and the RTL equals
tools/hkmash.py cycle by cycle (tests/test_logic_hkmash.py). The accumulators keep their one-cycle carry loops, which
set the worst clk_div path. The Gray counters' first stage toggles on every divider edge and clocks the stages above
it on its falling edge, so only single flops with an inverter or an XOR run at the open-loop rate. The stock flow's
constraints need the same generated clocks and the same open-loop clock with its exceptions.

Worst paths at commit a3c1866 (make timing), with the registered sequencer and the fractional probe together:

.. list-table::
   :header-rows: 1

   * - clock
     - setup slack
     - endpoint
     - failing endpoints
     - hold slack
   * - clk_ref
     - 1.639 ns
     - lock_detector.streak[0]
     - 0
     - 0.558 ns
   * - clk_div
     - 0.205 ns
     - modulator.sum3[6]
     - 0
     - 0.231 ns
   * - clk_div_open
     - 0.028 ns
     - lock_detector.quiet[4]
     - 0
     - 0.231 ns
   * - monitor_count
     - 4.096 ns (1.096 ns open loop)
     - frequency_monitor.edge_counter.gray_upper[8]
     - 0
     - 0.649 ns
   * - lockdet_count
     - 4.221 ns (1.221 ns open loop)
     - lock_detector.edge_counter.gray_upper[7]
     - 0
     - 0.621 ns

Before the sequencer registered its decisions (commit 87ff0ed, the same script) clk_ref failed by 3.035 ns in 80
sequencer registers. The script does not time the asynchronous reset. In its unplaced netlist the reset
synchroniser's output drives 372 flop resets without a buffer, and OpenSTA's recovery check reads -8.18 ns at
ss_100C_1v60, which the stock flow's buffering and its own recovery check must close.
