Modulator pipeline at a preset release
======================================

The first ten-cycle run at ss_125C_1v71 stopped with "divider ratios do not follow the modulator model (8
mismatches at the best join)".

Cause: after the sequencer starts the modulator, D leaves 4 and then stays at N for four more divider cycles while
the modulator's pipeline fills, before the first ratio of its sequence. The measurement joined the measured ratios
to the model only at a model cycle of 0 to 4, so with the release soon after the start it found no join before the
release.

Fix: tools/loopmeas.py also joins at up to eight leading cycles of N ahead of model cycle 0. Each of them leaves
the divider F/127 of a VCO period behind, so the divider phase at the join is that many times F/127, and the phase
less its long-run mean is unchanged from the model's.
