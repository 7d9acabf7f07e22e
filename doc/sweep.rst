Long runs
=========

Written by tools/sweep.py (make sweep), which ran signoff sim on loop with '--settle 6e-6' at ss_125C_1v71, ff_n40C_1v89 on commit 07d9cc4. Do not edit.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - row
     - figure
     - unit
     - run
   * - loop
     - ss_125C_1v71
     - power
     - 3.17002
     - mW
     - exit status 1, schematic
   * - loop
     - ss_125C_1v71
     - lock_typical
     - 81.9708
     - ps
     - exit status 1, schematic
   * - loop
     - ss_125C_1v71
     - lock_typical_frequency
     - 2.35091
     - ppm
     - exit status 1, schematic
   * - loop
     - ss_125C_1v71
     - lock_count
     - 0.0
     - 
     - exit status 1, schematic
   * - loop
     - ss_125C_1v71
     - lock_sign
     - 0.0
     - 
     - exit status 1, schematic
   * - loop
     - ss_125C_1v71
     - model_agreement
     - 27.7812
     - %
     - exit status 1, schematic
   * - loop
     - ff_n40C_1v89
     - none
     - no figure
     -
     - failed, exit status 1
