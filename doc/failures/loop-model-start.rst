Model started from another state than the transistor loop
===========================================================

model_agreement read 26.1 % at tt_27C_1v80 in the whole run, with its worst point at the end of the run (1.96 us),
where the transistors' error was still rising toward +65 ps while the model's had settled near zero.

Cause: two parts of the transistor run's start were missing from the model, and they pull the error in opposite
directions, so each one alone made the figure worse.

* The oscillator held 508 ppm above the target before the release with vint and vprop standing still (a straight
  line through 33 fvco edges over the hold). The curve of band 11 has points at 1.0 V and 1.2 V only, and the lock
  voltage of 1.064 V that it gave was about 2 mV high. With this error alone added to the model, the figure rose to
  31.9 %.
* cp_i balanced at a detector error of +81 ps (-0.157 fC a cycle at zero error, 1.93 uA a nanosecond of error,
  from a fit of its charge in each reference cycle of the run). The pump bench's replay shows the same switch
  charge (-0.130 fC a cycle). The run is aligned for a loop that balances at zero, so its error drifts toward
  +81 ps with the loop zero's time constant of about 1 us. The model's own pumps balance at 3 ps. With this
  alone added to the model, the figure rose to 40.3 %.

No starting frequency error between -600 and +600 ppm alone brought the figure below 26 %. With both terms, the
replay of the same run gave 11.7 %. These figures come from the run's own loop.dat and the model's step response at
its band and code (band 11, code 4).

Fix: the bench reads the held frequency from the alignment run and, where it misses the target by more than
50 ppm, moves C_I once by the curve's slope and repeats that run. The model's step response is started from rest
at the step with the frequency error that remains (fitted over the last 40 ns of the hold).

A first version added the response to cp_i's balance point fitted from the compared run itself. In the next whole
run at tt (code 3, C_I moved by 1.0 mV to a held error of -4 ppm), the model read 34.2 % without it and 9.9 % with
it. A parameter read from the run under comparison makes the agreement partly true by construction, so it was
replaced. The model now takes each pump's charge a cycle at zero detector error and its charge gain from its own
short block run (model_offsets: the transistor detector and both pumps into the filter at the lock voltage and the
calibrated code, at zero and +-40 ps error). Its loop carries these charges and is released from rest at the step.
The offset run gives cp_i a balance point of 64.4 ps at tt, against 77.4 ps that the whole run shows, and
model_agreement read 7.45 % at tt, 2.76 % at ss and 5.49 % at ff (runs balance-loop-tt, balance-loop-ss and
balance-loop-ff).
