Long runs
=========

Written by tools/sweep.py (make sweep), which ran signoff sim on loop with '--whole' at ff_n40C_1v89 on commit 8391890. Do not edit.

.. list-table:: Rows
   :header-rows: 1

   * - bench
     - corner
     - row
     - figure
     - unit
     - run
   * - loop
     - ff_n40C_1v89
     - power
     - 5.56553
     - mW
     - exit status 0, schematic
   * - loop
     - ff_n40C_1v89
     - lock_count
     - 0.0
     - 
     - exit status 0, schematic
   * - loop
     - ff_n40C_1v89
     - lock_sign
     - 0.0
     - 
     - exit status 0, schematic
   * - loop
     - ff_n40C_1v89
     - model_agreement
     - 16.242
     - %
     - exit status 0, schematic

.. list-table:: Every figure printed
   :header-rows: 1

   * - bench
     - corner
     - figure
     - value
   * - loop
     - ff_n40C_1v89
     - phase_error_ps
     - 104.665
   * - loop
     - ff_n40C_1v89
     - phase_error_raw_ps
     - 303.588
   * - loop
     - ff_n40C_1v89
     - freq_error_ppm
     - 15.0238
   * - loop
     - ff_n40C_1v89
     - lock_detect
     - 1
   * - loop
     - ff_n40C_1v89
     - settle_us
     - 2.82105
   * - loop
     - ff_n40C_1v89
     - locked_power_mw
     - 5.56033
   * - loop
     - ff_n40C_1v89
     - lock_rise_us
     - 3.1861
   * - loop
     - ff_n40C_1v89
     - settled
     - 1
   * - loop
     - ff_n40C_1v89
     - whole_cycles
     - 400
   * - loop
     - ff_n40C_1v89
     - wrong_counts
     - 0
   * - loop
     - ff_n40C_1v89
     - wrong_signs
     - 0
   * - loop
     - ff_n40C_1v89
     - start_error_ps
     - 299.701
   * - loop
     - ff_n40C_1v89
     - open_loop_error_ps
     - 299.211
   * - loop
     - ff_n40C_1v89
     - held_frequency_error_ppm
     - 9.79755
   * - loop
     - ff_n40C_1v89
     - charge_i_fc
     - 5.03265
   * - loop
     - ff_n40C_1v89
     - charge_p_fc
     - 83.6708
   * - loop
     - ff_n40C_1v89
     - frequency_change_ppm
     - 951.157
   * - loop
     - ff_n40C_1v89
     - power_mw
     - 5.56553
   * - loop
     - ff_n40C_1v89
     - balance_i_ps
     - 102.711
   * - loop
     - ff_n40C_1v89
     - balance_p_ps
     - 86.693
   * - loop
     - ff_n40C_1v89
     - model_error_pct
     - 16.242
   * - loop
     - ff_n40C_1v89
     - band_preset
     - 4
   * - loop
     - ff_n40C_1v89
     - ip_code
     - 4
   * - loop
     - ff_n40C_1v89
     - vint_preset_v
     - 0.958755
   * - loop
     - ff_n40C_1v89
     - vint_start_v
     - 0.958969
   * - loop
     - ff_n40C_1v89
     - model_charge_i_fc
     - -0.161539
   * - loop
     - ff_n40C_1v89
     - model_gain_i_ua
     - 2.49244
   * - loop
     - ff_n40C_1v89
     - model_balance_i_ps
     - 64.8114
   * - loop
     - ff_n40C_1v89
     - model_charge_p_fc
     - -2.58478
   * - loop
     - ff_n40C_1v89
     - model_gain_p_ua
     - 42.7167
   * - loop
     - ff_n40C_1v89
     - model_balance_p_ps
     - 60.5097
   * - loop
     - ff_n40C_1v89
     - cpu_minutes
     - 156.436
