Crossing corners
================

Written by scripts/crossings_table.py from the printouts of make crossings on revision bc9b64d. Each row is judged against its limit in the sign-off configuration at a corner that CI does not run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Row
     - Value
     - Verdict
   * - ff_cold
     - hold
     - hold_pedestal
     - 0.2405 mV
     - met
   * - ff_cold
     - hold
     - hold_clear
     - 117.709 ns
     - met
   * - ff_cold
     - hold
     - hold_droop
     - 0.143 mV
     - met
   * - ff_cold
     - idle
     - idle_mismatch
     - 1
     - met
   * - ff_cold
     - idle
     - wta_ringing
     - 0.006 mV
     - met
   * - ff_cold
     - idle
     - mux_ringing
     - 0.2263 mV
     - met
   * - ff_cold
     - peaking
     - peaking_time
     - 210.03 ns
     - met
   * - ff_cold
     - stability
     - csa_stability
     - 99.2682 deg
     - met
   * - ff_cold
     - stability
     - csa_restore_stability
     - 52.901 deg
     - met
   * - ff_cold
     - stability
     - shaper_stability
     - 94.5717 deg
     - met
   * - ff_cold
     - stability
     - amp_stability
     - 85.9367 deg
     - met
   * - ff_cold
     - stability
     - amp_restore_stability
     - 66.475 deg
     - met
   * - ff_cold
     - stability
     - pdh_stability
     - 70.5045 deg
     - met
   * - ff_cold
     - stability
     - vbl_buffer_stability
     - 77.1485 deg
     - met
   * - ff_cold
     - stability
     - vref_s_buffer_stability
     - 58.1056 deg
     - met
   * - ff_cold
     - stability
     - vgmf_buffer_stability
     - 85.8502 deg
     - met
   * - ff_cold
     - stability
     - level_shift_stability
     - 76.4432 deg
     - met
   * - ff_cold
     - stability
     - pdh_ref_stability
     - 66.4717 deg
     - met
   * - ff_cold
     - switch
     - mux_resistance
     - 2.6007 kOhm
     - met
   * - ff_cold
     - threshold
     - dispersion
     - 3.945149 mV
     - met
   * - ff_hot_low
     - hold
     - hold_pedestal
     - 3.0509 mV
     - met
   * - ff_hot_low
     - hold
     - hold_clear
     - 120.585 ns
     - met
   * - ff_hot_low
     - hold
     - hold_droop
     - 0.167 mV
     - met
   * - ff_hot_low
     - idle
     - idle_mismatch
     - 1
     - met
   * - ff_hot_low
     - idle
     - wta_ringing
     - 0.012 mV
     - met
   * - ff_hot_low
     - idle
     - mux_ringing
     - 0.3266 mV
     - met
   * - ff_hot_low
     - peaking
     - peaking_time
     - 208.39 ns
     - met
   * - ff_hot_low
     - stability
     - csa_stability
     - 101.555 deg
     - met
   * - ff_hot_low
     - stability
     - csa_restore_stability
     - 52.8644 deg
     - met
   * - ff_hot_low
     - stability
     - shaper_stability
     - 95.3114 deg
     - met
   * - ff_hot_low
     - stability
     - amp_stability
     - 86.4252 deg
     - met
   * - ff_hot_low
     - stability
     - amp_restore_stability
     - 64.7379 deg
     - met
   * - ff_hot_low
     - stability
     - pdh_stability
     - 71.671 deg
     - met
   * - ff_hot_low
     - stability
     - vbl_buffer_stability
     - 77.1359 deg
     - met
   * - ff_hot_low
     - stability
     - vref_s_buffer_stability
     - 62.6083 deg
     - met
   * - ff_hot_low
     - stability
     - vgmf_buffer_stability
     - 86.2996 deg
     - met
   * - ff_hot_low
     - stability
     - level_shift_stability
     - 71.6743 deg
     - met
   * - ff_hot_low
     - stability
     - pdh_ref_stability
     - 65.6139 deg
     - met
   * - ff_hot_low
     - switch
     - mux_resistance
     - 3.54507 kOhm
     - met
   * - ff_hot_low
     - threshold
     - dispersion
     - 3.889433 mV
     - met
   * - ff_rc_high
     - hold
     - hold_pedestal
     - 2.801 mV
     - met
   * - ff_rc_high
     - hold
     - hold_clear
     - 92.756 ns
     - met
   * - ff_rc_high
     - hold
     - hold_droop
     - 0.136 mV
     - met
   * - ff_rc_high
     - idle
     - idle_mismatch
     - 0
     - missed
   * - ff_rc_high
     - idle
     - wta_ringing
     - 0.013 mV
     - met
   * - ff_rc_high
     - idle
     - mux_ringing
     - 0.547 mV
     - met
   * - ff_rc_high
     - peaking
     - peaking_time
     - 296.24 ns
     - met
   * - ff_rc_high
     - stability
     - csa_stability
     - 95.5482 deg
     - met
   * - ff_rc_high
     - stability
     - csa_restore_stability
     - 63.0851 deg
     - met
   * - ff_rc_high
     - stability
     - shaper_stability
     - 94.0742 deg
     - met
   * - ff_rc_high
     - stability
     - amp_stability
     - 88.2367 deg
     - met
   * - ff_rc_high
     - stability
     - amp_restore_stability
     - 74.1935 deg
     - met
   * - ff_rc_high
     - stability
     - pdh_stability
     - 76.2909 deg
     - met
   * - ff_rc_high
     - stability
     - vbl_buffer_stability
     - 79.416 deg
     - met
   * - ff_rc_high
     - stability
     - vref_s_buffer_stability
     - 63.1466 deg
     - met
   * - ff_rc_high
     - stability
     - vgmf_buffer_stability
     - 86.3341 deg
     - met
   * - ff_rc_high
     - stability
     - level_shift_stability
     - 91.5131 deg
     - met
   * - ff_rc_high
     - stability
     - pdh_ref_stability
     - 63.9652 deg
     - met
   * - ff_rc_high
     - switch
     - mux_resistance
     - 2.6918 kOhm
     - met
   * - ff_rc_high
     - threshold
     - dispersion
     - 4.288346 mV
     - met
   * - ss_hot
     - hold
     - hold_pedestal
     - 4.225 mV
     - met
   * - ss_hot
     - hold
     - hold_clear
     - 124.146 ns
     - met
   * - ss_hot
     - hold
     - hold_droop
     - 0.15 mV
     - met
   * - ss_hot
     - idle
     - idle_mismatch
     - 1
     - met
   * - ss_hot
     - idle
     - wta_ringing
     - 0.003 mV
     - met
   * - ss_hot
     - idle
     - mux_ringing
     - 0.378 mV
     - met
   * - ss_hot
     - peaking
     - peaking_time
     - 312.52 ns
     - met
   * - ss_hot
     - stability
     - csa_stability
     - 95.8396 deg
     - met
   * - ss_hot
     - stability
     - csa_restore_stability
     - 63.2247 deg
     - met
   * - ss_hot
     - stability
     - shaper_stability
     - 93.8055 deg
     - met
   * - ss_hot
     - stability
     - amp_stability
     - 88.6419 deg
     - met
   * - ss_hot
     - stability
     - amp_restore_stability
     - 73.1002 deg
     - met
   * - ss_hot
     - stability
     - pdh_stability
     - 77.3012 deg
     - met
   * - ss_hot
     - stability
     - vbl_buffer_stability
     - 80.1924 deg
     - met
   * - ss_hot
     - stability
     - vref_s_buffer_stability
     - 63.6916 deg
     - met
   * - ss_hot
     - stability
     - vgmf_buffer_stability
     - 86.4616 deg
     - met
   * - ss_hot
     - stability
     - level_shift_stability
     - 85.9486 deg
     - met
   * - ss_hot
     - stability
     - pdh_ref_stability
     - 65.0651 deg
     - met
   * - ss_hot
     - switch
     - mux_resistance
     - 6.10623 kOhm
     - met
   * - ss_hot
     - threshold
     - dispersion
     - 4.297132 mV
     - met
   * - ss_rc_low
     - hold
     - hold_pedestal
     - 1.7472 mV
     - met
   * - ss_rc_low
     - hold
     - hold_clear
     - 87.376 ns
     - met
   * - ss_rc_low
     - hold
     - hold_droop
     - 0.1423 mV
     - met
   * - ss_rc_low
     - idle
     - idle_mismatch
     - 0
     - missed
   * - ss_rc_low
     - idle
     - wta_ringing
     - 0.01 mV
     - met
   * - ss_rc_low
     - idle
     - mux_ringing
     - 0.1054 mV
     - met
   * - ss_rc_low
     - peaking
     - peaking_time
     - 218.81 ns
     - met
   * - ss_rc_low
     - stability
     - csa_stability
     - 99.7856 deg
     - met
   * - ss_rc_low
     - stability
     - csa_restore_stability
     - 53.7238 deg
     - met
   * - ss_rc_low
     - stability
     - shaper_stability
     - 94.3063 deg
     - met
   * - ss_rc_low
     - stability
     - amp_stability
     - 88.7803 deg
     - met
   * - ss_rc_low
     - stability
     - amp_restore_stability
     - 66.2528 deg
     - met
   * - ss_rc_low
     - stability
     - pdh_stability
     - 70.8908 deg
     - met
   * - ss_rc_low
     - stability
     - vbl_buffer_stability
     - 78.2524 deg
     - met
   * - ss_rc_low
     - stability
     - vref_s_buffer_stability
     - 58.959 deg
     - met
   * - ss_rc_low
     - stability
     - vgmf_buffer_stability
     - 99.3472 deg
     - met
   * - ss_rc_low
     - stability
     - level_shift_stability
     - 69.5828 deg
     - met
   * - ss_rc_low
     - stability
     - pdh_ref_stability
     - 72.9007 deg
     - met
   * - ss_rc_low
     - switch
     - mux_resistance
     - 7.57805 kOhm
     - met
   * - ss_rc_low
     - threshold
     - dispersion
     - 3.912826 mV
     - met
