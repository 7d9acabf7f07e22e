Modulator dump filled in place ran slower
=========================================

What failed
-----------

tests/test_logic_hkmash.py spends about 20 s of CPU time in the Icarus run of
rtl/tb/tb_mash_dump.sv, which builds each printed line by appending one digit
a cycle to a string. A version that wrote the digits in place into packed
vectors of 1000 characters took 24.3 s of user time against 19.9 s for the
string version. Its output also differed from the string version's from the
25th byte on, which was not traced because the version was dropped.

Cause
-----

Appending is not where the time goes. The same testbench with the three
appends removed still took 15.7 s, so the 786,000 simulated cycles of the
modulator cost about four fifths of the run. The writes into 8000-bit vectors
cost more than the appends they replaced.

Fix
---

The string version is kept. The test's cycle count is what it checks (131,000
cycles for each of six words), so it was not cut either.
