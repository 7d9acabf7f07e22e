Register words taken that the loop cannot use
=============================================

What failed
-----------

The register block took IP = 0, which closes a preset loop with no proportional
path, and NINT = 8 written after FRAC = 100 (878.7 MHz), because F > 0 with
N = 8 was checked on FRAC writes alone. NINT, FRAC and frac_en could be written
while the sequencer searched and calibrated, so the search and the calibration
aimed at the new ratio while the modulator took it only at the release. A first
fix that refused every write while the sequencer was busy would also have
refused every write after cal_fail until rst_n.

Cause
-----

Each word was checked on its own, and only BAND and IP were refused during the
search and calibration, which left PRESET and RELEASE open to every word.

Fix
---

regs.sv refuses IP = 0, checks N and F together with the value being written in
place of the stored one (and again on a start write), and refuses every write to
CTRL, NINT, FRAC, BAND and IP from the start write to the release, while the
sequencer's busy output is high. A CTRL write that clears enable or start is
always taken and stops the sequence. The failed state and the closed loop are
idle. tb_regs and tb_seq check each rule, each with a deliberate bug in
tests/cases/ that they fail, and the logic bench has a word case for each.
