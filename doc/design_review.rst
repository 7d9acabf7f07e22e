Design review findings
======================

The plan was reviewed before design work began, by working concrete cases through it: headroom, range, stability
and start-up at the worst corner, the logic's sequences and the CPU time of the longest run. Each finding below was
shown by arithmetic on the plan's equations and the kit's corner files, not by simulation, and the plan was changed
for each. The last column names the row, test or run that covers the finding today, and says plainly where that
part is not built yet. Rows C1 to C3 come from a second reading of the plan and the specification, and rows B1 to
B5 from building the first cut, where a simulation showed a case that the plan had not covered. Rows L1 to L13 come
from reading the first loop as netlists and waveforms, rows N1 to N10 from building the second cut, rows N11 to
N13 from drawing the ring, rows D1 to D14 from reading the second cut and the drawn ring as netlists, layout and
waveforms, rows E1 to E5 from reading the plan as changed for them, and rows F1 and F2 from
runs of the ring and the loop model at corner crossings outside the sign-off corners.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Sized for a 1.0 MHz crossover, the closed-loop bandwidth is 1.82 MHz at tt and N = 7 (1.89 MHz with the
       detector delay), over the 1.6 MHz limit before any spread. The reset I_P code put a preset run near 2.2 MHz.
     - serious
     - Crossover 0.6 MHz, closed-loop bandwidth 0.98 MHz, budgets in closed-loop terms, reset I_P code at the
       design point.
     - Rows bandwidth_low and bandwidth_high at every corner, from the model bench. Test of the bandwidth code on a
       loop with a closed-form answer.
   * - R2
     - At ss_125C_1v71 R_P is up to 22 % high and the MIM 11.6 % high, so w_p/w_c falls to 2.5 and the margin to
       under 50 degrees. A calibration on the integral port sees neither R_P nor the pump's unit current.
     - serious
     - Pole ratios w_z = w_c/5, w_p = 6 w_c, w_3 = 15 w_c. The gain calibration measures K_P I_P R_P itself by
       driving cp_p into R_P with C_I held.
     - Row phase_margin at every corner (model bench, at the calibrated code). The logic bench's case_spread
       (R_P +22 %, MIM +12 %) calibrates to code 2 with 0.88 MHz and 59.7 degrees at tt.
   * - R3
     - A tuning plan of 460 to 1100 MHz at tt reaches only about 827 MHz at ss before extraction, and its bottom is
       605 MHz at ff.
     - serious
     - 450 MHz to 1.25 GHz at tt in 16 bands of about 11 % with at least 4 % overlap; divider and monitor sized for
       the fastest band.
     - Rows range_low, range_high and band_overlap at every corner (ring bench, schematic). The drawn ring's own
       row ring8_range (signoff/ring8.toml, extracted) is missed at every corner, a pending row. Row N11.
   * - R4
     - In a locked fractional loop the modulator's own divider phase has an 8-cycle mean of up to 0.25 VCO period,
       so the 200 ps lock rows passed or failed on F and the start phase.
     - serious
     - The lock figures subtract the running sum of y - F/127 times the measured VCO period before averaging, and
       print the raw figure beside it.
     - Rows lock_typical and lock_every_corner. Tests of the loop measurement with a synthetic locked sequence
       (near zero) and a slipping one (fails).
   * - R5
     - Windows of 64 +-1 edges accept a loop slipping by up to 1.56 %, so a band 1 % short rails vint while locked
       rises and lol never does.
     - serious
     - Closed-loop windows end on the falling reference edge, clear of the modulator's wander, and a locked loop
       must count exactly 64 edges.
     - Row lock_flag and the logic's own lock-detector test with a loop 1 % slow. The logic bench's
       case_band_short passes in integer mode, and case_band_short_frac is a listed miss (row N1 below).
   * - R6
     - With phase 0 alone driving the divider, its buffer carries about 20 fF more and both spacings next to it
       miss 6 ps.
     - serious
     - A ninth buffer on ring node 0 drives the divider, and matching buffer inputs load the other seven nodes.
     - ring8 carries the ninth buffer, drawn identical to the others (extracted ring nodes within 0.7 fF of each
       other). Row phase_spacing (phases bench) is missed for another cause, row N13.
   * - R7
     - The closed transistor loop needs 100 to 200 steps a cycle and d_cosim tightens the step control, so a
       corner may take 30 to 120 minutes.
     - serious
     - A 100 ns slice is timed at tt before the loop bench is written, and the run length is set from it.
     - The slice timing recorded in the loop document.
   * - R8
     - An 8-bit monitor count wraps at 800 MHz in a 128-cycle window, so the gain reads negative and cal_fail
       rises at a legal target.
     - moderate
     - 10-bit count, read over two registers.
     - Row monitor_count (logic bench, every band at the 600, 700 and 800 MHz targets and the fastest band) and
       tb_monitor (528 counts in 128 cycles, no wrap).
   * - R9
     - The modulator's share of jitter is 2.9 to 3.4 ps, not 2 ps, because the loop falls at 40 dB/decade between
       w_p and w_3.
     - moderate
     - Budget 3.5 ps for the modulator.
     - The jitter estimate's modulator line (pending until the estimate exists).
   * - R10
     - With 1 ps sigma a buffer, the worst of 20 spacing samples is already 4 ps, and 1 % sigma on the stage delay
       takes it to 5.8 ps.
     - moderate
     - 0.7 ps sigma a buffer and a stage.
     - Row phase_spacing over 20 samples (phases bench), missed, row N13.
   * - R11
     - In fractional mode UP/DN mismatch folds the shaped modulator noise into the band: 4 to 5 ps at 5 %
       mismatch, 8 to 9 ps at 10 %.
     - moderate
     - A folding line in the noise budget, fed by the pump bench's measured mismatch; 5 % matching target.
     - The pump bench prints the UP/DN mismatch. The folding line waits for the jitter estimate (pending).
   * - C1
     - The gain calibration drives cp_p fully UP and DN at the top code into R_P. There the pump leaves its
       compliance and the measured move is short, so the chosen code comes out about 1.5 times too high.
     - serious
     - Calibrate at the design-point code (about 0.26 V each way) with 256-cycle windows. The case was
       simulated on cp_p, bias and lpf alone: at code 15 the move is 0.68 V up and 0.68 V down at
       ss_125C_1v71 against 0.97 V for an ideal pump (0.67 and 0.71 V at tt against 0.79 V), while at code 5
       it is 0.35 V at ss and 0.26 V at tt, within 4 % of I_P R_P (plain ngspice, benches/cases/calibration_swing.sp).
     - The sequencer calibrates at code 5 with two 128-cycle windows each way (rtl/seq.sv). The logic bench's
       case_compliance keeps 99.2 % of the pump current at the top code, and the pump bench's calibration-drive
       case prints the move of vpf each way.
   * - C2
     - Normal acquisition counted 63 or 65 edges in an early window and set the sticky lol, so lol was high after
       every start and a reference-loss test passed even with a dead watchdog.
     - serious
     - lol rises only after locked has risen and clears on each start.
     - Fixed in the lock detector. Its tests check lol low through a healthy start and a removed reference
       raising it. Row reference_loss (logic bench) checks lol low just before the reference is removed.
   * - C3
     - The band search can decide before the bias has settled, when the bias takes its full 2 us, so a slow ring
       reads a band as too slow and the binary search never recovers.
     - moderate
     - The sequencer waits at least the bias's 2 us plus a margin before its first decision, and the wait is added
       to the lock-time budget.
     - The sequencer waits 256 reference cycles (2.56 us) after reset. Row bias_start, now counted from the
       start of the supply ramp, reads 0.75 to 0.83 us. The logic bench's case_slow_bias (a bias that takes its
       full 2 us) keeps every search count at its settled value.
   * - B1
     - The first-cut ring has K_P of 134 MHz/V and K_I of 170 MHz/V at band 8 (547 MHz) at tt, and near 700 MHz
       K_P is 168 MHz/V, against the plan's 100 MHz/V. With the reset I_P code the closed-loop bandwidth reaches
       2.0 MHz at ss and the margin falls to 47 degrees, and K_I/K_P of 1.26 moves the loop zero up.
     - serious
     - The gain calibration scales the I_P code to the measured K_P I_P R_P (codes 3 and 4 at the three
       corners). The ring's gains are still 1.7 to 2.4 times the plan's.
     - Rows bandwidth_high and phase_margin (model bench at the calibrated code).
   * - B2
     - cp_p's source groups reached ibias through one PMOS each, which barely conducts at the bias level. After a
       supply ramp, or a code bit turned on with the supply up, the UP current stayed low (29.9 uA against 39.8 uA
       DN at code 5 at tt, 6.9 uA at ff), so the loop saw a standing DN current.
     - serious
     - An NMOS beside each PMOS makes a complementary pass gate.
     - The pump bench's ramp_mismatch_pct (supply ramp against DC), and the loop bench, which turns the I_P
       code on with the supply up.
   * - B3
     - The binary band bank puts band 8 at 547 MHz at tt, so the BAND reset value of 8 does not give 700 MHz,
       which lies in band 11.
     - moderate
     - Open. The loop bench chooses the band from the ring at its corner, as the band search will. A thermometer
       bank or a reset value of 11 is the choice for the second cut.
     - Ring bench table; the loop bench's band_preset figure.
   * - B4
     - With any XSPICE device ngspice cuts trtol from 7 to 1, and the first 100 ns slice of the whole loop took
       3 min 41 s, so a 5 us run would have taken about three hours.
     - serious
     - The loop deck sets xtrtol to 7 and uses KLU. The loop is released with the reference placed 300 ps ahead
       of the divider, less the modulator's own phase, from a first short run, so that 2.0 us of settling covers
       the step and the last microsecond.
     - The run times recorded in the loop document.
   * - B5
     - Two d_cosim libraries in one ngspice run crash it, so the behavioural divider model cannot share a run with
       the co-simulated logic.
     - moderate
     - The divider was the first block swapped to transistors, and every run with the logic uses it.
     - The behavioural loop document.
   * - L1
     - Only the first accumulator fed its carry back, so its error reached y unshaped as a tone at f_ref/127, 51 dB
       above the third-order floor for F = 1.
     - serious
     - Every accumulator adds its own carry back (rtl/mash.sv and tools/hkmash.py), so (128 - z^-1) y = F - (1 -
       z^-1)^3 e3 and the period is 127^3.
     - tests/test_hkmash.py: period 127^3 and mean F/127 for F = 1, 2, 64 and 100, y in -3 to +4, highest line 1.2 to
       2.8 dB above the floor. tests/test_logic_hkmash.py: the RTL equals the model bit for bit. Row fractional_spur,
       -61.6 to -63.0 dBc (model bench at the three corners).
   * - L2
     - The transistor loop rang far more than the model: vprop moved about four times the linear figure after the
       step, and the model error was 187 % at tt.
     - serious
     - cp_p's code bits switch the group drains and its gates stay on the bias lines, so each cycle's charge follows
       the detector error. The rest of the tt ringing came from a frequency error at the release, which the preset
       start now avoids (row N5).
     - The pump bench's replay case prints each pump's net charge against the linear figure. In the loop bench at ss
       each cycle's charge followed the raw error (+25.3 fC for a 1.10 ns UP at code 3). The steady offset is cp_i's
       charge at zero error (balance point 64 ps at tt), which the model now takes from its own offset run of the
       detector and pumps at the lock voltage and code. Row model_agreement, 7.45, 2.76 and 5.49 % at tt, ss and ff
       (loop bench of deebf22), with nothing read from the compared run but its held frequency before the step.
   * - L3
     - The switched-out band capacitors' bottom plates floated, so the free-running ring drifted by 0.2 % over 3 us.
     - serious
     - A minimum PMOS shorts each switched-out capacitor to its ring node, so no plate floats. A pull-up to the
       supply was tried and left 2.47 V across the switch.
     - Project row ring_drift: 0.7 ppm from 0.5 to 2 us at tt (ring bench with 2-cycle sweep windows), where about
       1 ppm is the figure's numerical floor.
   * - L4
     - The model's three-point quadratic misplaced the lock voltage by up to 0.1 V and the gains at band ends by 13
       to 90 %.
     - serious
     - The model reads each band's measured curve around its lock points (within 6.8 mV of a 41-point reference at
       tt) in every band that the search can accept for a target, alternates included. K_I within a factor of 1.5
       holds only over 0.33 to 0.45 V of vint, so that aim stays open for the ring's recentring.
     - Rows bandwidth_low, bandwidth_high and phase_margin. tests/test_model_curve.py (a curve with a known lock
       point) and the model's lock placement check.
   * - L5
     - The model ran at the reset code while the loop bench preset another, and at code 3 the jitter estimate with
       the true gains reached 15.9 ps.
     - serious
     - The model runs at every code that the sequencer's calibration can choose at that corner and band, read from
       the RTL's constants, and the loop and settling benches preset the same code (model.calibrated_code).
     - Rows bandwidth_high and phase_margin met at the three corners, jitter 12.7 ps (estimate, tt, model bench).
   * - L6
     - The divider was checked only at 1.2 GHz while the ring reaches 1.8 GHz at ff.
     - serious
     - Stage three of the TSPC flip-flops is wider, and the mmd bench drives the divider through a phase buffer at
       1.1 times the ring's measured top.
     - Project row divider_top: 0 wrong ratios at 1429, 1145 and 2167 MHz (tt, ss, ff).
   * - L7
     - The loop bench chose F from the held oscillator and set the filter by .ic, so no run started with the ring's
       own error, and the preset ladder's settling was never simulated.
     - serious
     - A fixed target (N = 7, F = 37) at every corner, C_I at the lock voltage of this corner's curve, moved once by
       the deck's own held frequency when that misses the target by over 50 ppm, and a preset ladder of 800 ohm
       units switched on by the preset lines.
     - Project row preset_settle (0.26, 0.31 and 0.19 % after the 320 ns hold; 0.46 % at ss, -40 C). The loop and
       settling benches; the settling runs release within 1.2 mV of the lock voltage at every corner.
   * - L8
     - bias_start read 0 by construction, and no ring run started from a supply ramp.
     - moderate
     - bias_start counts from the start of the ramp, and a ring case starts from a supply ramp with no .ic.
     - Row bias_start (0.75 to 0.83 us) and project row ring_start (about 197 ns) at every corner.
   * - L9
     - CI took 93.8 minutes on two cores, and the new benches push it past 120.
     - serious
     - Each bench's CPU minutes are recorded, and the whole loop stays at tt. Runs longer than their figure needed,
       time steps finer than it needed and block runs made twice were cut, each with a run at both settings in its
       block's document.
     - The CPU table in doc/cpu.rst: the whole CI run of 21c45c7 took 123 CPU minutes and 32.7 minutes on eight
       cores.
   * - L10
     - The ring is 18.5 dB above the phase-noise floor, so the jitter estimate sits near its limit.
     - moderate
     - Open. The resized ring spends 9.5 mW on ring8 (ring bench of commit 4384c93). A model-bench run on it, whose
       circuits are not in the repository, brought the estimate to 8.45 ps (ring line 4.04 ps). Commit 517ef82 took
       it out of the product (row N12).
     - Row jitter (12.86 ps estimate at tt in CI).
   * - L11
     - cp_i's DN side mismatched UP by 10.6 % in one mismatch sample.
     - moderate
     - Long-channel source, sink and mirrors in cp_i.
     - Project row cp_i_match over 10 mismatch samples (pump bench's matching deck).
   * - L12
     - At ss the junction of bands 14 and 15 overlapped 1.4 %, and the top of 946 MHz leaves no margin for
       extraction.
     - serious
     - Open. The drawn product ring misses the span after extraction (row N11), and the resize (layout of commit
       aff0ccf, out of the product since commit 517ef82) still misses it at ss (row N12).
     - Row band_overlap now judges that junction inside the span (3.34 % at ss), and row ring8_range of the drawn
       block judges every junction from 570 to 840 MHz with at least 4 %. Row N2.
   * - L13
     - The loop's measurement tolerated three wrong divider counts.
     - moderate
     - Every divider cycle whose count differs from the ratio that the modulator set is counted.
     - Row lock_count at every corner; tests of the count in tests/test_loopmeas.py.
   * - N1
     - A band 1 % short of the target still locks: vint rails and a standing UP duty lifts vprop by about 60 mV, so
       every window counts exactly 64 edges. Any band short by less than K_P I_P R_P (about 3.6 % at code 3) does the
       same.
     - serious
     - Fixed in integer mode: until lock rises, the lock detector moves two divider edges one VCO period early or
       late each window, and they must land on that side of the reference edge, so a standing lag beyond one VCO
       period never locks. In fractional mode the probe is made on the edges near the modulator's mean phase
       (row D6).
     - Rows logic_band_short (standing lag 2.07 ns) and logic_band_short_frac (logic bench); tb_lockdet's
       standing-lag cases in both modes.
   * - N2
     - At ss, -40 C, 1.71 V band 15 reaches only 690.9 MHz (773.4 MHz with both controls on the supply).
     - serious
     - Open in the product. The resize reached 838.0 MHz there (schematic with its extraction's estimates,
       crossing run of commit 4384c93).
     - The ring bench's quick case at the corner crossings (doc/crossings-ring.rst), a listed miss.
   * - N3
     - At ss, -40 C, 1.71 V the filter preset missed by 17.7 %, because both devices of each preset switch lacked
       gate drive near 1.0 V.
     - serious
     - The middle and high preset PMOS sit in wells on their own taps and the middle switch is doubled. Their drain
       junctions can be forward biased at the start of a preset, so the layout must surround those wells with
       substrate taps.
     - The lpf bench at the crossings (0.46 %, doc/crossings-blocks.rst).
   * - N4
     - The whole loop deck's operating point failed at every corner, and the transient fallback never converged with
       the logic's bridges toggling.
     - serious
     - Operating points of the IP without the logic and ring, and of ring8 alone, give every node its starting value.
     - The loop bench at the three corners; doc/failures/loop-operating-point.rst.
   * - N5
     - A preset start held pre_mid for its whole hold, so C_I was pulled to V_mid and no run could start at the lock
       voltage (3.5 % off at ff).
     - serious
     - A preset start leaves C_I alone through the hold. The cold start still presets V_mid for the search and
       calibration.
     - tb_regs and tb_seq; the loop and settling benches print vint at the release.
   * - N6
     - The calibration's swing of 0.27 V each way measures a secant of the ring's K_P about 20 % below its tangent at
       the lock point, which widens the bandwidth spread with K_P falling 2:1 along vint.
     - moderate
     - The design point moved to a 0.509 MHz crossover (GAIN_TARGET 330), in the middle of the window of 303 to 356
       in which every calibrated loop of the model meets its rows at the three corners and at ff, 125 C, 1.71 V. A
       finer I_P code near codes 2 and 3, where a step is 50 % and 33 %, is the remaining fix (row N9).
     - Rows bandwidth_low, bandwidth_high and phase_margin (model bench; the Loop model document, section Design
       point).
   * - N7
     - At ss, -40 C, 1.71 V the output pair of the filter's reference buffer rested at 0.7 uA, because its two
       gates shared one node and the two thresholds summed above the supply. vref oscillated at about 5 MHz (-4.4
       deg of margin) and the pump bench's integer loop did not settle.
     - serious
     - A class-AB output whose rest current a floating pair and two diode stacks set from the bias (9 to 23 uA over
       the corners), with low-threshold output devices, and a 1.6 pF Miller capacitor with 7 kohm in series.
     - Project row vref_margin (67.0, 73.9 and 64.5 deg, lpf_vref bench), and the lpf_vref and pump benches at the
       crossed corners (the Loop filter document, and the crossed-corner document of the pumps).
   * - N8
     - The pump bench reads the integer-mode spur at 2.5 us, while vint is still on the tail set by the loop's zero
       (about 1 us an e-fold), so the typical figure is 24 dB above the settled spur. A mismatch sample whose offset
       crosses the zero-ripple point late in its tail could read below its settled spur.
     - moderate
     - Open. A settled read needs about 5 us of the deck, which doubles the bench's largest run.
     - Rows ref_spur and ref_spur_mismatch (the Pumps document, section Known limits).
   * - N9
     - I_P steps by 33 % between codes 2 and 3, where the calibration places every loop at ss and tt, so the bandwidth
       spread cannot be centred between its limits: code 2 drops the margin to 40 deg at ff, code 3 leaves
       bandwidth_high 1.2 % of margin at ss. At code 14 the calibration's count difference is about 12, so one count
       moves the code by 8 %, and in the logic bench's compliance case, which asks for code 14, the loop is not
       released and IP stays at 5.
     - moderate
     - The calibration reaches every code from 1 to 15 and takes a rounded 16 as 15, so the compliance case
       chooses code 15 for a linear 14.0 and locks. Open: a finer proportional pump (more code bits or a smaller
       unit) for the low codes.
     - Row bandwidth_high (model bench); row logic_compliance (logic bench, commit 8b4f1a1); tb_seq's aimed codes
       1 to 16 with a planted bug.
   * - N10
     - Over the whole 6 us transistor run at ss the model misses the loop by 36.2 % of the step (27.8 % without pump
       offsets), while the ten-cycle comparison of CI reads 2.76 %. The model's offset run puts cp_i's balance point
       at 59.3 ps and the whole run shows 95.2 ps.
     - moderate
     - Open. The offset run must see what the loop sees at its balance point (the filter's ripple on vint, the
       reference buffer under the pump's pulses, or the modulator's error sequence are the candidates).
     - The long runs of make sweep (the Closed-loop bench document, section Long runs; doc/sweep.rst).
   * - N11
     - The drawn ring runs at 0.44 of its schematic at every corner (top 412.5 MHz at ss against 934.6 MHz), because
       each ring node carries about 30 fF of wiring and extracted plate charge of its band capacitors, more than its
       whole device load at the top band. The schematic's 5 fF estimates hid it.
     - serious
     - Open. The ring must be sized against the drawn wiring. A resize at about three times the current, on
       low-threshold devices, was built at commits 2b92a1f to 314f32a and taken out of the product by commit
       517ef82 (row N12).
     - Row ring8_range of signoff/ring8.toml (extracted, three corners), a pending row; the Layout of ring8
       document, section Extracted speed.
   * - N12
     - The resize for the drawn wiring widens the bands to 21 to 26 % to span the corners with 16 codes. A lock point
       can then lie far from vdda/2, where K_P is lower than at the calibration's voltage, and bandwidth_low falls to
       0.611 MHz at tt (band 9 locked at vint = 1.17 V). The same resize lifts the ring's top at ff to 2213 MHz with
       single-ended buffers, above the divider's checked 1970 MHz.
     - serious
     - Open. More band codes or a finer bank over a narrower control range, or a gain calibration at the lock
       voltage, before the resize enters the product.
     - Model bench at tt on the resized ring (the Ring oscillator document, section Drawn ring); pending row
       ring8_in_loop.
   * - N13
     - The phase buffer's first inverter switches on one ring node with the kit's smallest devices, and its
       threshold mismatch moves the phase edges by 21 to 36 ps sigma a spacing, about 30 times the 0.7 ps of R10.
       Differential buffers that compare r(k) with r(k+4) cut the worst error to about 15 to 17 ps but load each
       ring node by 30 to 42 fF.
     - serious
     - Open. Three differential buffers were run on the resized ring of commit 2b92a1f, in runs whose circuits are
       not in the repository (the first is the phase_buf of commit ea8a04a). A larger pair, or one first stage
       shared by phases k and k + 4, needs the faster ring.
     - Row phase_spacing (phases bench, 20 samples), a pending row with its three attempts; failure note "Phase
       spacing under mismatch".
   * - D1
     - The drawn ring runs at 0.44 of its schematic. At band 15 a ring node goes from 35.7 fF to 82.9 fF when
       extracted (switch-node wire, coupling to the complement node, ring-node wire), and at ss, -40 C, 1.71 V the
       diode load's swing grows until the tail has 7 mV of headroom.
     - serious
     - Not built yet. A stage whose swing is held by a replica bias, and a layout with each band's switch node
       under its own capacitors and the complement tracks shielded.
     - Pending rows ring8_range, ring8_in_loop and crossing_ring_ss_cold.
   * - D2
     - The diode-load ring needs a frequency ratio of 3.86 to 4.03 across the corners, so 16 bands widened to 21 to
       26 % and bandwidth_low fell to 0.611 MHz on the resize.
     - serious
     - Not built yet. With the swing held a ratio near 2.2 serves, which 16 bands of about 11 % cover.
     - Rows band_overlap and ring8_range (pending).
   * - D3
     - The ring's own crossings spread with 2.57 ps sigma of edge delay, and the single-ended buffer adds 18.8 ps.
     - serious
     - Not built yet. 0.8 ps sigma budgeted for the stage and for a buffer, and one differential phase pair for
       phases k and k + 4.
     - Row phase_spacing (pending). The phases bench prints each sample's ring-crossing error and buffer error apart
       (ring_error_ps, buffer_error_ps): 2.41 to 9.19 ps and 26.42 to 78.82 ps over the 20 samples of commit
       45a5b40, so 5 of 20 samples exceed 6 ps on the ring's crossings alone.
   * - D4
     - The logic missed setup at slow by 10.21 ns in the stock flow: each band decision of the sequencer in one
       reference cycle, 127 N + F built combinationally, the modulator's d and accumulators over 5 ns, and the
       monitor's counter at the open-loop D = 4 rate outside the 3.5 ns constraint.
     - serious
     - The sequencer builds its targets in PRESET and decides each search count over three registered cycles, with a
       fixed-length code scaling, so no clk_ref path holds more than one adder. D is picked from three ratios
       registered with y. The Gray counters have a toggle first stage that clocks the upper stages at half rate.
     - make timing (Yosys and OpenSTA, ss_100C_1v60, 5 % derate) at commit a3c1866: clk_ref +1.639 ns, clk_div at
       3.5 ns +0.205 ns, the open-loop clk_div at 2.0 ns +0.028 ns, the counters' half-rate domains +1.096 and
       +1.221 ns (the Logic document, section Timing). tb_seq against model/sequence.py's cycle counts; lock_time
       15.89 us (model bench at tt, commit ce4d663). The stock flow's setup_slack and hold_slack are pending.
   * - D5
     - IP = 0, N = 8 with F > 0, and NINT, FRAC and CTRL writes while the sequencer was busy were accepted.
     - serious
     - Each is refused with bad_word in STATUS and the old value kept.
     - tb_regs and tb_seq with planted bugs in tests/cases (tests/test_logic_rtl.py); rows logic_word_ip_zero,
       logic_word_frac_above and logic_word_busy_ctrl, _nint, _band, _frac and _ip (logic bench).
   * - D6
     - In fractional mode the probe passed without moving an edge, so a 3.7 ns standing lag and a band 1 % short
       locked.
     - serious
     - The probe is made only on edges whose modulator phase lies within a quarter VCO period of its mean, about a
       quarter of all edges.
     - tb_lockdet (lags of 1.7, 3.7, 7.0 and -3.7 ns never lock, 0.3 ns locks) with the planted bugs "probe taken as
       passed" and "probe on any edge"; row logic_band_short_frac (logic bench, 1 at commit f7ef5fa); row
       lock_flag (settling run).
   * - D7
     - The whole typical run stopped 2.0 us after the step, before the lock flag could rise, and its last
       microsecond was still on the slow tail.
     - serious
     - lock_typical and lock_typical_frequency read the settling run at tt, which ends after the flag has risen and
       held. The whole transistor run (loop bench --whole) goes on until the flag has risen and the last 0.5 us has
       settled, in make sweep.
     - Rows lock_typical, lock_typical_frequency and lock_flag (settling run); doc/sweep.rst.
   * - D8
     - lock_sign judged the two pumps' charge together, so cp_p's charge hid cp_i swapped. In the ss run cp_i's
       ten-cycle charge was -0.90 fC where 2.4 uA on the run's errors gives +8.9 fC, because the follower's
       L = 20 tail, leaving triode at the deck's start, kicked the sink's bias line 25 mV high.
     - serious
     - lock_sign judges cp_i's charge, cp_p's charge and the frequency change apart, and frequencies come from fits
       over many periods. The follower tail is at L = 1, W = 2, and the same run gives +5.31 fC.
     - Row lock_sign; each pump swapped fails it in runs outside CI (the Closed-loop bench document, section Pump
       swaps); the loop bench at ss before and after the tail change and tools/cp_i_replay.py (failure note
       "cp_i sink bias pulled high by the follower tail").
   * - D9
     - model_agreement over ten cycles could not catch a loop gain off by 2.
     - serious
     - The comparison covers the frequency deviation in every reference cycle as well as the corrected error, each
       as a share of the run's own peak. The model carries the filter's measured transimpedance and places the
       pumps' charge as the detector's pulses in time (commit 029fde0), and meets the row at every corner:
       12.20, 13.91 and 14.78 % at tt, ss and ff (loop bench of 38e131e and 283f2c5, failure note "Model
       frequency off the transistor loop's within a cycle").
     - Row model_agreement; tests/test_model_agreement.py on the records of 38e131e and 283f2c5: K_P and K_I
       halved read 44.94, 43.56 and 40.16 %, doubled 105.96, 105.16 and 112.58 % at tt, ss and ff.
   * - D10
     - The loop bench's band walk stopped on a knee at ff (band 5) where the logic's search takes band 4.
     - serious
     - One band walk, model/bandwalk.py, repeats the sequencer's binary search and neighbour check for the loop,
       settling, phases and model benches.
     - tests/test_bandwalk.py against the RTL's choice on seven tables; the loop and settling benches lock the same
       band at every corner.
   * - D11
     - CI took 237.6 CPU minutes and 128.7 minutes on two cores.
     - serious
     - The loop bench runs ten cycles at every corner, the monitor fault runs the monitor's RTL testbench, the
       phases bench starts from the logic's search, every deck runs on the KLU solver, band runs read six-cycle
       windows, the model bench walks on held-frequency runs, decks save only what they write, and every bench has
       a time-out of three times its CPU. The run of 0f637aa still takes 97.2 minutes and 172.8 CPU minutes on two
       cores, over the 90 minutes, and stays on the pending list (ci_cpu_budget) with its three recorded runs.
     - The CPU table (doc/cpu.rst), printed by tools/cpu_table.py at the end of every CI run, and the whole CI
       runs on two cores recorded there.
   * - D12
     - The circuit fault that must move a model row was judged only by cp_i_match.
     - moderate
     - The fault names the jitter row, which the model judges at tt alone, so it costs one model run.
     - Patched copy at tt: jitter 72.65 ps, phase margin 37.12 deg, fractional spur -18.56 dBc.
   * - D13
     - Measurement code without a known-answer test, a test that could not fail, and logic bench cases with no row.
     - moderate
     - Known-answer tests with planted bugs for the pump mismatch, the preset error, the jitter combination and the
       spacing error; the step-response test judged on its own behaviour; every logic bench case a project row.
     - tests/test_pump_match.py, test_lpf_preset.py, test_model_noise.py, test_model_blocks.py,
       test_phases_spread.py; the logic_* rows of signoff/gonlane.toml.
   * - D14
     - Documents cited role-named run folders and a branch that the repository does not hold; CI installed numpy
       unpinned; make signoff did not build the layout.
     - moderate
     - Citations name commits of main and commands. .ci/run pins its Python packages and make signoff builds the
       layout first.
     - README, doc/*.rst and doc/failures/*.rst; .ci/run on a clean clone.
   * - E1
     - A whole typical run that raises the lock flag needs 31 to 53 CPU minutes, over the CI budget.
     - serious
     - The two-run form at every corner in CI, tt included. The integer-mode spur of the mismatch samples is read
       from the settled ripple at the pumps' balance point.
     - The CPU table and CI's own time on two cores; doc/sweep.rst.
   * - E2
     - A model that runs its own modulator slice differs from an identical loop by up to 99 % of the frequency peak.
     - serious
     - The model runs the y sequence of the co-simulated logic, aligned to the reference edges, from the run's own
       divider phase.
     - Row model_agreement; tests/test_model_agreement.py, where the sequence one cycle late reads 71.03, 74.43 and
       86.07 % at tt, ss and ff on the records of 38e131e and 283f2c5.
   * - E3
     - A replica-held stage's K_P responds with the replica's own time constant, which the static gain misses.
     - serious
     - Not built yet. The replica with at least 30 MHz of bandwidth and K_P measured from a vprop step.
     - Not built yet (the replica-held ring).
   * - E4
     - A fractional probe could take D to 2.
     - moderate
     - Room flags keep every probe move and return within N + y + shift of 3 to 12.
     - tb_lockdet over 1950 windows at N = 6 with F = 1, 37, 64 and 100, with the planted bug that ignores the room
       flags (D = 2); tb_mash checks the flags every cycle.
   * - E5
     - F > 0 with N = 8 was checked only on FRAC writes, and a sequencer stopped by cal_fail refused every write.
     - moderate
     - N, F and frac_en are checked together on every write and at start, the failed state counts as idle, and a
       CTRL write that clears enable or start is always taken.
     - tb_regs and tb_seq with planted bugs; rows logic_word_nint_above, logic_word_stop and logic_word_restart.
   * - F1
     - At ff, 125 C, 1.89 V band 0 stopped at 675.2 MHz, because the diode load's swing falls as the die warms.
     - serious
     - Cross-coupled pair at 7/8 of the diode: 543.4 MHz.
     - Rows range_low_ff_hot, range_high_ff_hot, band_overlap_ff_hot (ring bench).
   * - F2
     - At ff, 125 C, 1.71 V the bias-scaled cp_i raised the loop's zero: 1.878 MHz, 47.14 degrees.
     - serious
     - cp_i at 1.5 uA, GAIN_TARGET 330: 1.302 MHz, 51.89 degrees.
     - Rows bandwidth_low_ff_hot_1v71, bandwidth_high_ff_hot_1v71, phase_margin_ff_hot_1v71 (model bench).
