Crossing corners
================

Written by scripts/crossings_table.py from the printouts of make crossings on revision c9ddf10. Each row is judged against its limit in the sign-off configuration at a corner that CI does not run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Row
     - Value
     - Verdict
   * - ff_cold
     - bias
     - bias_settle
     - 0.2545 us
     - met
   * - ff_cold
     - hold
     - hold_pedestal
     - 0.3125 mV
     - met
   * - ff_cold
     - hold
     - hold_clear
     - 90.859 ns
     - met
   * - ff_cold
     - hold
     - hold_droop
     - 0.149 mV
     - met
   * - ff_cold
     - idle
     - idle_mismatch
     - 1
     - met
   * - ff_cold
     - idle
     - wta_ringing
     - 0.007 mV
     - met
   * - ff_cold
     - idle
     - mux_ringing
     - 0.3206 mV
     - met
   * - ff_cold
     - peaking
     - peaking_time
     - 208.04 ns
     - met
   * - ff_cold
     - stability
     - csa_stability
     - 99.027 deg
     - met
   * - ff_cold
     - stability
     - csa_restore_stability
     - 52.9525 deg
     - met
   * - ff_cold
     - stability
     - shaper_stability
     - 94.7852 deg
     - met
   * - ff_cold
     - stability
     - amp_stability
     - 72.1273 deg
     - met
   * - ff_cold
     - stability
     - amp_restore_stability
     - 51.0031 deg
     - met
   * - ff_cold
     - stability
     - pdh_stability
     - 71.3709 deg
     - met
   * - ff_cold
     - stability
     - vbl_buffer_stability
     - 76.658 deg
     - met
   * - ff_cold
     - stability
     - vref_s_buffer_stability
     - 57.4347 deg
     - met
   * - ff_cold
     - stability
     - vgmf_buffer_stability
     - 86.0074 deg
     - met
   * - ff_cold
     - stability
     - level_shift_stability
     - 46.9137 deg
     - met
   * - ff_cold
     - stability
     - pdh_ref_stability
     - 62.4235 deg
     - met
   * - ff_cold
     - supply
     - supply_step_lead
     - 0.935968
     - met
   * - ff_cold
     - supply
     - supply_step_settle
     - 0.1762 mV
     - met
   * - ff_cold
     - supply
     - supply_ripple_out
     - 0.256279 V/V
     - met
   * - ff_cold
     - supply
     - supply_ripple_lead
     - 0.0646491 V/V
     - met
   * - ff_cold
     - switch
     - mux_resistance
     - 2.6007 kOhm
     - met
   * - ff_cold
     - threshold
     - dispersion
     - 3.632209 mV
     - met
   * - ff_hot_low
     - bias
     - bias_settle
     - 0.339582 us
     - met
   * - ff_hot_low
     - hold
     - hold_pedestal
     - 3.085 mV
     - met
   * - ff_hot_low
     - hold
     - hold_clear
     - 69.52 ns
     - met
   * - ff_hot_low
     - hold
     - hold_droop
     - 0.168 mV
     - met
   * - ff_hot_low
     - idle
     - idle_mismatch
     - 1
     - met
   * - ff_hot_low
     - idle
     - wta_ringing
     - 0.013 mV
     - met
   * - ff_hot_low
     - idle
     - mux_ringing
     - 0.3666 mV
     - met
   * - ff_hot_low
     - peaking
     - peaking_time
     - 216.2 ns
     - met
   * - ff_hot_low
     - stability
     - csa_stability
     - 101.581 deg
     - met
   * - ff_hot_low
     - stability
     - csa_restore_stability
     - 52.8623 deg
     - met
   * - ff_hot_low
     - stability
     - shaper_stability
     - 95.2697 deg
     - met
   * - ff_hot_low
     - stability
     - amp_stability
     - 74.0456 deg
     - met
   * - ff_hot_low
     - stability
     - amp_restore_stability
     - 49.9383 deg
     - met
   * - ff_hot_low
     - stability
     - pdh_stability
     - 71.8119 deg
     - met
   * - ff_hot_low
     - stability
     - vbl_buffer_stability
     - 76.7535 deg
     - met
   * - ff_hot_low
     - stability
     - vref_s_buffer_stability
     - 62.0208 deg
     - met
   * - ff_hot_low
     - stability
     - vgmf_buffer_stability
     - 86.4826 deg
     - met
   * - ff_hot_low
     - stability
     - level_shift_stability
     - 45.637 deg
     - met
   * - ff_hot_low
     - stability
     - pdh_ref_stability
     - 64.1279 deg
     - met
   * - ff_hot_low
     - supply
     - supply_step_lead
     - 0.91365
     - met
   * - ff_hot_low
     - supply
     - supply_step_settle
     - 0.2598 mV
     - met
   * - ff_hot_low
     - supply
     - supply_ripple_out
     - 0.260761 V/V
     - met
   * - ff_hot_low
     - supply
     - supply_ripple_lead
     - 0.0836059 V/V
     - met
   * - ff_hot_low
     - switch
     - mux_resistance
     - 3.54507 kOhm
     - met
   * - ff_hot_low
     - threshold
     - dispersion
     - 3.632077 mV
     - met
   * - ff_in_low
     - bias
     - bias_settle
     - 0.333277 us
     - met
   * - ff_in_low
     - hold
     - hold_pedestal
     - 3.2254 mV
     - met
   * - ff_in_low
     - hold
     - hold_clear
     - 95.929 ns
     - met
   * - ff_in_low
     - hold
     - hold_droop
     - 0.163 mV
     - met
   * - ff_in_low
     - idle
     - idle_mismatch
     - 1
     - met
   * - ff_in_low
     - idle
     - wta_ringing
     - 0.01 mV
     - met
   * - ff_in_low
     - idle
     - mux_ringing
     - 0.3431 mV
     - met
   * - ff_in_low
     - peaking
     - peaking_time
     - 217.04 ns
     - met
   * - ff_in_low
     - stability
     - csa_stability
     - 101.55 deg
     - met
   * - ff_in_low
     - stability
     - csa_restore_stability
     - 52.7429 deg
     - met
   * - ff_in_low
     - stability
     - shaper_stability
     - 95.2477 deg
     - met
   * - ff_in_low
     - stability
     - amp_stability
     - 74.266 deg
     - met
   * - ff_in_low
     - stability
     - amp_restore_stability
     - 50.2873 deg
     - met
   * - ff_in_low
     - stability
     - pdh_stability
     - 70.3561 deg
     - met
   * - ff_in_low
     - stability
     - vbl_buffer_stability
     - 76.4135 deg
     - met
   * - ff_in_low
     - stability
     - vref_s_buffer_stability
     - 62.031 deg
     - met
   * - ff_in_low
     - stability
     - vgmf_buffer_stability
     - 86.5022 deg
     - met
   * - ff_in_low
     - stability
     - level_shift_stability
     - 46.0534 deg
     - met
   * - ff_in_low
     - stability
     - pdh_ref_stability
     - 63.9643 deg
     - met
   * - ff_in_low
     - supply
     - supply_step_lead
     - 0.916993
     - met
   * - ff_in_low
     - supply
     - supply_step_settle
     - 0.2755 mV
     - met
   * - ff_in_low
     - supply
     - supply_ripple_out
     - 0.247303 V/V
     - met
   * - ff_in_low
     - supply
     - supply_ripple_lead
     - 0.0700849 V/V
     - met
   * - ff_in_low
     - switch
     - mux_resistance
     - 2.6918 kOhm
     - met
   * - ff_in_low
     - threshold
     - dispersion
     - 3.61748 mV
     - met
   * - ff_rc_high
     - bias
     - bias_settle
     - 0.408352 us
     - met
   * - ff_rc_high
     - hold
     - hold_pedestal
     - 2.7821 mV
     - met
   * - ff_rc_high
     - hold
     - hold_clear
     - 83.794 ns
     - met
   * - ff_rc_high
     - hold
     - hold_droop
     - 0.131 mV
     - met
   * - ff_rc_high
     - idle
     - idle_mismatch
     - 0
     - missed
   * - ff_rc_high
     - idle
     - wta_ringing
     - 2.288 mV
     - met
   * - ff_rc_high
     - idle
     - mux_ringing
     - 59.7965 mV
     - missed
   * - ff_rc_high
     - peaking
     - peaking_time
     - 314.19 ns
     - met
   * - ff_rc_high
     - stability
     - csa_stability
     - 95.8836 deg
     - met
   * - ff_rc_high
     - stability
     - csa_restore_stability
     - 62.8867 deg
     - met
   * - ff_rc_high
     - stability
     - shaper_stability
     - 94.5194 deg
     - met
   * - ff_rc_high
     - stability
     - amp_stability
     - 78.3145 deg
     - met
   * - ff_rc_high
     - stability
     - amp_restore_stability
     - 62.8699 deg
     - met
   * - ff_rc_high
     - stability
     - pdh_stability
     - 75.3669 deg
     - met
   * - ff_rc_high
     - stability
     - vbl_buffer_stability
     - 79.3922 deg
     - met
   * - ff_rc_high
     - stability
     - vref_s_buffer_stability
     - 63.9516 deg
     - met
   * - ff_rc_high
     - stability
     - vgmf_buffer_stability
     - 86.4017 deg
     - met
   * - ff_rc_high
     - stability
     - level_shift_stability
     - 58.124 deg
     - met
   * - ff_rc_high
     - stability
     - pdh_ref_stability
     - 63.763 deg
     - met
   * - ff_rc_high
     - supply
     - supply_step_lead
     - 0.910844
     - met
   * - ff_rc_high
     - supply
     - supply_step_settle
     - 0.2946 mV
     - met
   * - ff_rc_high
     - supply
     - supply_ripple_out
     - 0.178757 V/V
     - met
   * - ff_rc_high
     - supply
     - supply_ripple_lead
     - 0.0611224 V/V
     - met
   * - ff_rc_high
     - switch
     - mux_resistance
     - 2.6918 kOhm
     - met
   * - ff_rc_high
     - threshold
     - dispersion
     - 3.666892 mV
     - met
   * - ss_hot
     - bias
     - bias_settle
     - 0.436 us
     - met
   * - ss_hot
     - hold
     - hold_pedestal
     - 4.0222 mV
     - met
   * - ss_hot
     - hold
     - hold_clear
     - 122.464 ns
     - met
   * - ss_hot
     - hold
     - hold_droop
     - 0.136 mV
     - met
   * - ss_hot
     - idle
     - idle_mismatch
     - 0
     - missed
   * - ss_hot
     - idle
     - wta_ringing
     - 0.004 mV
     - met
   * - ss_hot
     - idle
     - mux_ringing
     - 0.2555 mV
     - met
   * - ss_hot
     - peaking
     - peaking_time
     - 319.49 ns
     - met
   * - ss_hot
     - stability
     - csa_stability
     - 96.0882 deg
     - met
   * - ss_hot
     - stability
     - csa_restore_stability
     - 62.8434 deg
     - met
   * - ss_hot
     - stability
     - shaper_stability
     - 93.7779 deg
     - met
   * - ss_hot
     - stability
     - amp_stability
     - 78.8191 deg
     - met
   * - ss_hot
     - stability
     - amp_restore_stability
     - 62.1987 deg
     - met
   * - ss_hot
     - stability
     - pdh_stability
     - 76.1888 deg
     - met
   * - ss_hot
     - stability
     - vbl_buffer_stability
     - 80.0212 deg
     - met
   * - ss_hot
     - stability
     - vref_s_buffer_stability
     - 64.4305 deg
     - met
   * - ss_hot
     - stability
     - vgmf_buffer_stability
     - 85.832 deg
     - met
   * - ss_hot
     - stability
     - level_shift_stability
     - 54.7347 deg
     - met
   * - ss_hot
     - stability
     - pdh_ref_stability
     - 66.6186 deg
     - met
   * - ss_hot
     - supply
     - supply_step_lead
     - 0.909963
     - met
   * - ss_hot
     - supply
     - supply_step_settle
     - 1.3877 mV
     - met
   * - ss_hot
     - supply
     - supply_ripple_out
     - 0.20791 V/V
     - met
   * - ss_hot
     - supply
     - supply_ripple_lead
     - 0.0806878 V/V
     - met
   * - ss_hot
     - switch
     - mux_resistance
     - 6.10623 kOhm
     - met
   * - ss_hot
     - threshold
     - dispersion
     - 3.89997 mV
     - met
   * - ss_in_high
     - bias
     - bias_settle
     - 0.463472 us
     - met
   * - ss_in_high
     - hold
     - hold_pedestal
     - 1.8708 mV
     - met
   * - ss_in_high
     - hold
     - hold_clear
     - 133.076 ns
     - met
   * - ss_in_high
     - hold
     - hold_droop
     - 0.132 mV
     - met
   * - ss_in_high
     - idle
     - idle_mismatch
     - 0
     - missed
   * - ss_in_high
     - idle
     - wta_ringing
     - 0.003 mV
     - met
   * - ss_in_high
     - idle
     - mux_ringing
     - 0.2654 mV
     - met
   * - ss_in_high
     - peaking
     - peaking_time
     - 308.74 ns
     - met
   * - ss_in_high
     - stability
     - csa_stability
     - 94.08 deg
     - met
   * - ss_in_high
     - stability
     - csa_restore_stability
     - 63.7293 deg
     - met
   * - ss_in_high
     - stability
     - shaper_stability
     - 93.5928 deg
     - met
   * - ss_in_high
     - stability
     - amp_stability
     - 78.0078 deg
     - met
   * - ss_in_high
     - stability
     - amp_restore_stability
     - 63.4998 deg
     - met
   * - ss_in_high
     - stability
     - pdh_stability
     - 76.4482 deg
     - met
   * - ss_in_high
     - stability
     - vbl_buffer_stability
     - 80.188 deg
     - met
   * - ss_in_high
     - stability
     - vref_s_buffer_stability
     - 62.6643 deg
     - met
   * - ss_in_high
     - stability
     - vgmf_buffer_stability
     - 85.6731 deg
     - met
   * - ss_in_high
     - stability
     - level_shift_stability
     - 57.2973 deg
     - met
   * - ss_in_high
     - stability
     - pdh_ref_stability
     - 64.4499 deg
     - met
   * - ss_in_high
     - supply
     - supply_step_lead
     - 0.922427
     - met
   * - ss_in_high
     - supply
     - supply_step_settle
     - 1.1083 mV
     - met
   * - ss_in_high
     - supply
     - supply_ripple_out
     - 0.210221 V/V
     - met
   * - ss_in_high
     - supply
     - supply_ripple_lead
     - 0.0737656 V/V
     - met
   * - ss_in_high
     - switch
     - mux_resistance
     - 7.57805 kOhm
     - met
   * - ss_in_high
     - threshold
     - dispersion
     - 3.895513 mV
     - met
   * - ss_rc_low
     - bias
     - bias_settle
     - 0.390746 us
     - met
   * - ss_rc_low
     - hold
     - hold_pedestal
     - 2.1163 mV
     - met
   * - ss_rc_low
     - hold
     - hold_clear
     - 102.48 ns
     - met
   * - ss_rc_low
     - hold
     - hold_droop
     - 0.157 mV
     - met
   * - ss_rc_low
     - idle
     - idle_mismatch
     - 0
     - missed
   * - ss_rc_low
     - idle
     - wta_ringing
     - 0.003 mV
     - met
   * - ss_rc_low
     - idle
     - mux_ringing
     - 0.1963 mV
     - met
   * - ss_rc_low
     - peaking
     - peaking_time
     - 219.42 ns
     - met
   * - ss_rc_low
     - stability
     - csa_stability
     - 99.5619 deg
     - met
   * - ss_rc_low
     - stability
     - csa_restore_stability
     - 53.8943 deg
     - met
   * - ss_rc_low
     - stability
     - shaper_stability
     - 94.5234 deg
     - met
   * - ss_rc_low
     - stability
     - amp_stability
     - 73.4583 deg
     - met
   * - ss_rc_low
     - stability
     - amp_restore_stability
     - 51.1318 deg
     - met
   * - ss_rc_low
     - stability
     - pdh_stability
     - 71.7608 deg
     - met
   * - ss_rc_low
     - stability
     - vbl_buffer_stability
     - 77.3496 deg
     - met
   * - ss_rc_low
     - stability
     - vref_s_buffer_stability
     - 58.701 deg
     - met
   * - ss_rc_low
     - stability
     - vgmf_buffer_stability
     - 92.512 deg
     - met
   * - ss_rc_low
     - stability
     - level_shift_stability
     - 44.6801 deg
     - missed
   * - ss_rc_low
     - stability
     - pdh_ref_stability
     - 65.5496 deg
     - met
   * - ss_rc_low
     - supply
     - supply_step_lead
     - 0.925852
     - met
   * - ss_rc_low
     - supply
     - supply_step_settle
     - 1.1583 mV
     - met
   * - ss_rc_low
     - supply
     - supply_ripple_out
     - 0.290615 V/V
     - met
   * - ss_rc_low
     - supply
     - supply_ripple_lead
     - 0.0923793 V/V
     - met
   * - ss_rc_low
     - switch
     - mux_resistance
     - 7.57805 kOhm
     - met
   * - ss_rc_low
     - threshold
     - dispersion
     - 3.844704 mV
     - met
