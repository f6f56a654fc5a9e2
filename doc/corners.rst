.. ----------------------------------------------------------------------------
.. corners.rst    Range-crossing study, generated file
.. ----------------------------------------------------------------------------
.. Written by benches/crossings.py through 'make crossings'. Edit the
.. generator, not this file.

Range crossings
===============

1. Study
========

The sign-off corners move process, supply, temperature and the resistor and
capacitor corner together. The ranges of the specification also allow them
to be combined otherwise, as in the crossings below. This study runs the
shortest bench of each block at every crossing with signoff sim, and it is
run outside CI. The sign-off corners (tt, slow and fast) are judged in CI
and are not repeated here.

Every figure below comes from the forward cores extracted from their drawn
layout and every other block as schematic, from the run whose command line
stands in its table row, and each row is held to its sign-off limit. The
deck, log and printed output of each run are kept in
``build/crossings/BENCH/CORNER/``.

The crossings are defined in ``benches/studies.toml`` as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ``ss_hot_low``
     - ss
     - 1.2
     - 70
     - high
   * - ``ff_cold_high``
     - ff
     - 1.8
     - 0
     - low
   * - ``ff_hot_low``
     - ff
     - 1.2
     - 70
     - low
   * - ``ss_rc_low``
     - ss
     - 1.2
     - 0
     - low
   * - ``ff_rc_high``
     - ff
     - 1.8
     - 70
     - high

2. Benches
==========

The following benches are run at each crossing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
     - Conditions
   * - ``efficiency``
     - cores and drivers
     - trim at 27 C and 1.5 V, rail held at the corner's vdd
   * - ``twin_release``
     - cores and drivers
     - clamp b at code 0, rail held at the corner's vdd
   * - ``coldstart``
     - passive bridge and takeover
     - rail from 0 V into 120 kOhm, no supply
   * - ``quiescent``
     - control circuits at idle
     - 1.8 V at every corner
   * - ``bias_startup``
     - bias
     - supply ramp to the corner's vdd
   * - ``bias_loop``
     - bias
     - the corner's vdd

3. Results
==========

The study made 30 runs, 41 minutes of run time in all. Of these, 30 printed
figures and none failed. Of the 60 rows judged, none were missed. A missed
row is a result of the study, and a failed run is never counted as a pass.

3.1 efficiency
--------------

The ``efficiency`` bench (cores and drivers) gave the following results.

.. list-table::
   :header-rows: 1
   :widths: 12 30 40 30

   * - Corner
     - Command
     - Figures
     - Rows judged
   * - ``ss_hot_low``
     - ``signoff sim benches/studies.toml efficiency --corner ss_hot_low --at vdd=1.2``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 8
       | efficiency_pct = 91.368
       | reverse_pct = 0.0154
       | reverse_forward_a_pct = 0
       | reverse_forward_b_pct = 0
       | reverse_clamp_a_pct = 0
       | reverse_clamp_b_pct = 0
       | reverse_bridge_pct = 0.0153
       | reverse_pin_pct = 0.0039
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2012
       | drift_mv = 0.017
       | points_per_cycle = 967
       | overshoot_v = 0.056
     - | ``efficiency_rails``: met, 91.3683 % (at least 55) at ss_hot_low vdd=1.2
       | ``reverse_charge``: met, 0.0154 % (at most 2) at ss_hot_low vdd=1.2
       | ``switch_edges_max``: met, 2 (at most 2) at ss_hot_low vdd=1.2
       | ``switch_edges_min``: met, 2 (at least 2) at ss_hot_low vdd=1.2
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml efficiency --corner ff_cold_high --at vdd=1.8``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 8
       | efficiency_pct = 92.667
       | reverse_pct = 0.0401
       | reverse_forward_a_pct = 0.0051
       | reverse_forward_b_pct = 0.005
       | reverse_clamp_a_pct = 0.0051
       | reverse_clamp_b_pct = 0.0051
       | reverse_bridge_pct = 0.0199
       | reverse_pin_pct = 0.016
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.8009
       | drift_mv = -0.0083
       | points_per_cycle = 1127
       | overshoot_v = 0.0248
     - | ``efficiency_rails``: met, 92.6666 % (at least 55) at ff_cold_high vdd=1.8
       | ``reverse_charge``: met, 0.0401 % (at most 2) at ff_cold_high vdd=1.8
       | ``switch_edges_max``: met, 2 (at most 2) at ff_cold_high vdd=1.8
       | ``switch_edges_min``: met, 2 (at least 2) at ff_cold_high vdd=1.8
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml efficiency --corner ff_hot_low --at vdd=1.2``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 8
       | efficiency_pct = 90.538
       | reverse_pct = 0.9949
       | reverse_forward_a_pct = 0.0003
       | reverse_forward_b_pct = 0.0003
       | reverse_clamp_a_pct = 0.0001
       | reverse_clamp_b_pct = 0.0001
       | reverse_bridge_pct = 0.9942
       | reverse_pin_pct = 0.1354
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2011
       | drift_mv = 0.0072
       | points_per_cycle = 1030
       | overshoot_v = 0.0727
     - | ``efficiency_rails``: met, 90.5383 % (at least 55) at ff_hot_low vdd=1.2
       | ``reverse_charge``: met, 0.9949 % (at most 2) at ff_hot_low vdd=1.2
       | ``switch_edges_max``: met, 2 (at most 2) at ff_hot_low vdd=1.2
       | ``switch_edges_min``: met, 2 (at least 2) at ff_hot_low vdd=1.2
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml efficiency --corner ss_rc_low --at vdd=1.2``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 8
       | efficiency_pct = 89.907
       | reverse_pct = 0.0003
       | reverse_forward_a_pct = 0
       | reverse_forward_b_pct = 0
       | reverse_clamp_a_pct = 0
       | reverse_clamp_b_pct = 0
       | reverse_bridge_pct = 0.0002
       | reverse_pin_pct = 0
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2012
       | drift_mv = 0.0171
       | points_per_cycle = 1013
       | overshoot_v = 0.0642
     - | ``efficiency_rails``: met, 89.907 % (at least 55) at ss_rc_low vdd=1.2
       | ``reverse_charge``: met, 0.0003 % (at most 2) at ss_rc_low vdd=1.2
       | ``switch_edges_max``: met, 2 (at most 2) at ss_rc_low vdd=1.2
       | ``switch_edges_min``: met, 2 (at least 2) at ss_rc_low vdd=1.2
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml efficiency --corner ff_rc_high --at vdd=1.8``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 8
       | efficiency_pct = 92.946
       | reverse_pct = 1.7243
       | reverse_forward_a_pct = 0.0635
       | reverse_forward_b_pct = 0.0635
       | reverse_clamp_a_pct = 0.0792
       | reverse_clamp_b_pct = 0.0792
       | reverse_bridge_pct = 1.4389
       | reverse_pin_pct = 0.3245
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.8009
       | drift_mv = 0.003
       | points_per_cycle = 1029
       | overshoot_v = 0.0844
     - | ``efficiency_rails``: met, 92.9459 % (at least 55) at ff_rc_high vdd=1.8
       | ``reverse_charge``: met, 1.7243 % (at most 2) at ff_rc_high vdd=1.8
       | ``switch_edges_max``: met, 2 (at most 2) at ff_rc_high vdd=1.8
       | ``switch_edges_min``: met, 2 (at least 2) at ff_rc_high vdd=1.8

3.2 twin_release
----------------

The ``twin_release`` bench (cores and drivers) gave the following results.

.. list-table::
   :header-rows: 1
   :widths: 12 30 40 30

   * - Corner
     - Command
     - Figures
     - Rows judged
   * - ``ss_hot_low``
     - ``signoff sim benches/studies.toml twin_release --corner ss_hot_low``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 83.874
       | reverse_pct = 0.0965
       | reverse_forward_a_pct = 0.0001
       | reverse_forward_b_pct = 0.0001
       | reverse_clamp_a_pct = 0.0001
       | reverse_clamp_b_pct = 0.0001
       | reverse_bridge_pct = 0.0961
       | reverse_pin_pct = 0.0518
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2002
       | drift_mv = 0
       | points_per_cycle = 916
       | overshoot_v = 0.0921
       | held_cycles = 0
       | partner_lag_us = 0.0537
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ss_hot_low
       | ``late_clamp_follows_partner``: met, 0.0537 us (at most 1) at ss_hot_low
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml twin_release --corner ff_cold_high``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 36.342
       | reverse_pct = 0.4912
       | reverse_forward_a_pct = 0.0651
       | reverse_forward_b_pct = 0.0648
       | reverse_clamp_a_pct = 0.066
       | reverse_clamp_b_pct = 0.0589
       | reverse_bridge_pct = 0.2365
       | reverse_pin_pct = 0.2931
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.8
       | drift_mv = -0.0044
       | points_per_cycle = 1095
       | overshoot_v = 0.1261
       | held_cycles = 0
       | partner_lag_us = 0.0088
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ff_cold_high
       | ``late_clamp_follows_partner``: met, 0.0088 us (at most 1) at ff_cold_high
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml twin_release --corner ff_hot_low``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 71.824
       | reverse_pct = 5.7524
       | reverse_forward_a_pct = 0.0016
       | reverse_forward_b_pct = 0.0016
       | reverse_clamp_a_pct = 0.0005
       | reverse_clamp_b_pct = 0.0005
       | reverse_bridge_pct = 5.7483
       | reverse_pin_pct = 1.7593
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2002
       | drift_mv = -0.0058
       | points_per_cycle = 932
       | overshoot_v = 0.0661
       | held_cycles = 0
       | partner_lag_us = 0.0357
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ff_hot_low
       | ``late_clamp_follows_partner``: met, 0.0357 us (at most 1) at ff_hot_low
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml twin_release --corner ss_rc_low``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 75.029
       | reverse_pct = 0.0019
       | reverse_forward_a_pct = 0.0001
       | reverse_forward_b_pct = 0.0001
       | reverse_clamp_a_pct = 0
       | reverse_clamp_b_pct = 0
       | reverse_bridge_pct = 0.0016
       | reverse_pin_pct = 0.0004
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2002
       | drift_mv = -0.0049
       | points_per_cycle = 979
       | overshoot_v = 0.1604
       | held_cycles = 0
       | partner_lag_us = 0.0802
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ss_rc_low
       | ``late_clamp_follows_partner``: met, 0.0802 us (at most 1) at ss_rc_low
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml twin_release --corner ff_rc_high``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 38.451
       | reverse_pct = 26.655
       | reverse_forward_a_pct = 2.3786
       | reverse_forward_b_pct = 2.2352
       | reverse_clamp_a_pct = 2.8747
       | reverse_clamp_b_pct = 3.0026
       | reverse_bridge_pct = 16.164
       | reverse_pin_pct = 10.471
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.8
       | drift_mv = 0.048
       | points_per_cycle = 715
       | overshoot_v = 0.0739
       | held_cycles = 0
       | partner_lag_us = 0.009
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ff_rc_high
       | ``late_clamp_follows_partner``: met, 0.009 us (at most 1) at ff_rc_high

3.3 coldstart
-------------

The ``coldstart`` bench (passive bridge and takeover) gave the following
results.

.. list-table::
   :header-rows: 1
   :widths: 12 30 40 30

   * - Corner
     - Command
     - Figures
     - Rows judged
   * - ``ss_hot_low``
     - ``signoff sim benches/studies.toml coldstart --corner ss_hot_low``
     - | passive_v = 1.3002
       | terminal_ina_v = 1.7407
       | terminal_inb_v = 1.7216
       | active_v = 1.7503
       | terminal_max_v = 1.7407
       | takeover_cycles = 11
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300229 V (at least 1.2) at ss_hot_low
       | ``coldstart_takeover``: met, 1 (at least 1) at ss_hot_low
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml coldstart --corner ff_cold_high``
     - | passive_v = 1.3002
       | terminal_ina_v = 1.6603
       | terminal_inb_v = 1.6855
       | active_v = 1.7502
       | terminal_max_v = 1.6855
       | takeover_cycles = 11
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300155 V (at least 1.2) at ff_cold_high
       | ``coldstart_takeover``: met, 1 (at least 1) at ff_cold_high
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml coldstart --corner ff_hot_low``
     - | passive_v = 1.3002
       | terminal_ina_v = 1.5892
       | terminal_inb_v = 1.6105
       | active_v = 1.7501
       | terminal_max_v = 1.6105
       | takeover_cycles = 11
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300232 V (at least 1.2) at ff_hot_low
       | ``coldstart_takeover``: met, 1 (at least 1) at ff_hot_low
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml coldstart --corner ss_rc_low``
     - | passive_v = 1.3002
       | terminal_ina_v = 1.8026
       | terminal_inb_v = 1.8252
       | active_v = 1.7501
       | terminal_max_v = 1.8252
       | takeover_cycles = 11
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.30022 V (at least 1.2) at ss_rc_low
       | ``coldstart_takeover``: met, 1 (at least 1) at ss_rc_low
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml coldstart --corner ff_rc_high``
     - | passive_v = 1.3001
       | terminal_ina_v = 1.5892
       | terminal_inb_v = 1.6103
       | active_v = 1.7502
       | terminal_max_v = 1.6103
       | takeover_cycles = 11
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300135 V (at least 1.2) at ff_rc_high
       | ``coldstart_takeover``: met, 1 (at least 1) at ff_rc_high

3.4 quiescent
-------------

The ``quiescent`` bench (control circuits at idle) gave the following
results.

.. list-table::
   :header-rows: 1
   :widths: 12 30 40 30

   * - Corner
     - Command
     - Figures
     - Rows judged
   * - ``ss_hot_low``
     - ``signoff sim benches/studies.toml quiescent --corner ss_hot_low --at vdd=1.8``
     - | supply_a_na = 636.76
       | term_a_na = 15.34
       | supply_b_na = 636.76
       | term_b_na = 15.34
       | iq_state_a_ua = 0.6521
       | iq_state_b_ua = 0.6521
       | iq_ua = 0.6521
     - ``quiescent``: met, 0.652103 uA (at most 1.5) at ss_hot_low vdd=1.8
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml quiescent --corner ff_cold_high --at vdd=1.8``
     - | supply_a_na = 1097.7
       | term_a_na = 21.062
       | supply_b_na = 1097.7
       | term_b_na = 21.062
       | iq_state_a_ua = 1.1188
       | iq_state_b_ua = 1.1188
       | iq_ua = 1.1188
     - ``quiescent``: met, 1.11881 uA (at most 1.5) at ff_cold_high vdd=1.8
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml quiescent --corner ff_hot_low --at vdd=1.8``
     - | supply_a_na = 1232.4
       | term_a_na = -262.8
       | supply_b_na = 1232.4
       | term_b_na = -262.8
       | iq_state_a_ua = 0.96961
       | iq_state_b_ua = 0.96961
       | iq_ua = 0.96961
     - ``quiescent``: met, 0.969612 uA (at most 1.5) at ff_hot_low vdd=1.8
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml quiescent --corner ss_rc_low --at vdd=1.8``
     - | supply_a_na = 985.01
       | term_a_na = 22.31
       | supply_b_na = 985.01
       | term_b_na = 22.31
       | iq_state_a_ua = 1.0073
       | iq_state_b_ua = 1.0073
       | iq_ua = 1.0073
     - ``quiescent``: met, 1.00732 uA (at most 1.5) at ss_rc_low vdd=1.8
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml quiescent --corner ff_rc_high --at vdd=1.8``
     - | supply_a_na = 1017.5
       | term_a_na = -268.66
       | supply_b_na = 1017.5
       | term_b_na = -268.66
       | iq_state_a_ua = 0.74881
       | iq_state_b_ua = 0.74881
       | iq_ua = 0.74881
     - ``quiescent``: met, 0.74881 uA (at most 1.5) at ff_rc_high vdd=1.8

3.5 bias_startup
----------------

The ``bias_startup`` bench (bias) gave the following results.

.. list-table::
   :header-rows: 1
   :widths: 12 30 40 30

   * - Corner
     - Command
     - Figures
     - Rows judged
   * - ``ss_hot_low``
     - ``signoff sim benches/studies.toml bias_startup --corner ss_hot_low``
     - | iref_end = 4.9345e-08
       | iref_early = 4.9345e-08
       | ready_end = 1.2
       | vdd_end = 1.2
       | i_startup = 3.5941e-12
       | i_supply = -1.6837e-07
       | i_fa = 1.3882e-08
       | i_fb = 1.3882e-08
       | i_ca = 1.3715e-08
       | i_cb = 1.3715e-08
       | i_m3 = 4.9844e-08
       | i_m4 = 4.9345e-08
       | i_x = 7.1422e-09
       | i_e = 6.8183e-09
       | t_low = 0.01
       | wake_v = 0.89083
       | sleep_v = 0.78663
       | started = 1
       | iref_ramp20ms_na = 49.345
       | iref_ramp10us_na = 49.345
       | startup_branch_na = 0.0035941
       | iq_beta_na = 99.189
       | iq_ready_na = 13.96
       | iq_block_na = 113.17
       | iout_ifa_na = 13.882
       | iout_ica_na = 13.715
     - | ``bias_startup``: met, 1 (at least 1) at ss_hot_low
       | ``wake_level``: met, 0.8908309 V (at most 1.04) at ss_hot_low
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml bias_startup --corner ff_cold_high``
     - | iref_end = 9.3719e-08
       | iref_early = 9.3719e-08
       | ready_end = 1.8
       | vdd_end = 1.8
       | i_startup = 7.3598e-12
       | i_supply = -3.3456e-07
       | i_fa = 2.8055e-08
       | i_fb = 2.8055e-08
       | i_ca = 2.8807e-08
       | i_cb = 2.8807e-08
       | i_m3 = 9.6104e-08
       | i_m4 = 9.372e-08
       | i_x = 1.6281e-08
       | i_e = 1.4699e-08
       | t_low = 0.0066667
       | wake_v = 1.0295
       | sleep_v = 0.93705
       | started = 1
       | iref_ramp20ms_na = 93.719
       | iref_ramp10us_na = 93.719
       | startup_branch_na = 0.0073598
       | iq_beta_na = 189.82
       | iq_ready_na = 30.98
       | iq_block_na = 220.84
       | iout_ifa_na = 28.055
       | iout_ica_na = 28.807
     - | ``bias_startup``: met, 1 (at least 1) at ff_cold_high
       | ``wake_level``: met, 1.029531 V (at most 1.04) at ff_cold_high
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml bias_startup --corner ff_hot_low``
     - | iref_end = 7.1639e-08
       | iref_early = 7.1639e-08
       | ready_end = 1.2
       | vdd_end = 1.2
       | i_startup = 1.4613e-10
       | i_supply = -2.5174e-07
       | i_fa = 2.1217e-08
       | i_fb = 2.1217e-08
       | i_ca = 2.1005e-08
       | i_cb = 2.1005e-08
       | i_m3 = 7.2819e-08
       | i_m4 = 7.164e-08
       | i_x = 1.1596e-08
       | i_e = 1.1065e-08
       | t_low = 0.01
       | wake_v = 0.90328
       | sleep_v = 0.80173
       | started = 1
       | iref_ramp20ms_na = 71.639
       | iref_ramp10us_na = 71.639
       | startup_branch_na = 0.14613
       | iq_beta_na = 144.46
       | iq_ready_na = 22.661
       | iq_block_na = 167.3
       | iout_ifa_na = 21.217
       | iout_ica_na = 21.005
     - | ``bias_startup``: met, 1 (at least 1) at ff_hot_low
       | ``wake_level``: met, 0.9032842 V (at most 1.04) at ff_hot_low
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml bias_startup --corner ss_rc_low``
     - | iref_end = 8.2081e-08
       | iref_early = 8.2081e-08
       | ready_end = 1.2
       | vdd_end = 1.2
       | i_startup = 1.6632e-12
       | i_supply = -2.7684e-07
       | i_fa = 2.2876e-08
       | i_fb = 2.2876e-08
       | i_ca = 2.1922e-08
       | i_cb = 2.1922e-08
       | i_m3 = 8.224e-08
       | i_m4 = 8.2081e-08
       | i_x = 1.1659e-08
       | i_e = 1.1251e-08
       | t_low = 0.01
       | wake_v = 1.0314
       | sleep_v = 0.94272
       | started = 1
       | iref_ramp20ms_na = 82.081
       | iref_ramp10us_na = 82.081
       | startup_branch_na = 0.0016632
       | iq_beta_na = 164.32
       | iq_ready_na = 22.91
       | iq_block_na = 187.25
       | iout_ifa_na = 22.876
       | iout_ica_na = 21.922
     - | ``bias_startup``: met, 1 (at least 1) at ss_rc_low
       | ``wake_level``: met, 1.031418 V (at most 1.04) at ss_rc_low
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml bias_startup --corner ff_rc_high``
     - | iref_end = 5.8414e-08
       | iref_early = 5.8414e-08
       | ready_end = 1.8
       | vdd_end = 1.8
       | i_startup = 1.6194e-10
       | i_supply = -2.1038e-07
       | i_fa = 1.7638e-08
       | i_fb = 1.7638e-08
       | i_ca = 1.8344e-08
       | i_cb = 1.8344e-08
       | i_m3 = 6.0491e-08
       | i_m4 = 5.8417e-08
       | i_x = 1.0099e-08
       | i_e = 9.2071e-09
       | t_low = 0.0066667
       | wake_v = 0.88247
       | sleep_v = 0.77045
       | started = 1
       | iref_ramp20ms_na = 58.414
       | iref_ramp10us_na = 58.414
       | startup_branch_na = 0.16194
       | iq_beta_na = 118.91
       | iq_ready_na = 19.306
       | iq_block_na = 138.41
       | iout_ifa_na = 17.638
       | iout_ica_na = 18.344
     - | ``bias_startup``: met, 1 (at least 1) at ff_rc_high
       | ``wake_level``: met, 0.882465 V (at most 1.04) at ff_rc_high

3.6 bias_loop
-------------

The ``bias_loop`` bench (bias) gave the following results.

.. list-table::
   :header-rows: 1
   :widths: 12 30 40 30

   * - Corner
     - Command
     - Figures
     - Rows judged
   * - ``ss_hot_low``
     - ``signoff sim benches/studies.toml bias_loop --corner ss_hot_low``
     - | iref_na = 49.345
       | iref_closed_na = 49.345
       | gain_margin_db = 6.0634
       | loop_gain_dc = 0.49754
       | loop_gain_dc_db = -6.0634
     - ``bias_stability``: met, 6.06345 dB (at least 0) at ss_hot_low
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml bias_loop --corner ff_cold_high``
     - | iref_na = 93.719
       | iref_closed_na = 93.719
       | gain_margin_db = 9.1979
       | loop_gain_dc = 0.34682
       | loop_gain_dc_db = -9.1979
     - ``bias_stability``: met, 9.19793 dB (at least 0) at ff_cold_high
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml bias_loop --corner ff_hot_low``
     - | iref_na = 71.639
       | iref_closed_na = 71.639
       | gain_margin_db = 6.856
       | loop_gain_dc = 0.45415
       | loop_gain_dc_db = -6.856
     - ``bias_stability``: met, 6.85603 dB (at least 0) at ff_hot_low
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml bias_loop --corner ss_rc_low``
     - | iref_na = 82.081
       | iref_closed_na = 82.081
       | gain_margin_db = 8.0545
       | loop_gain_dc = 0.39562
       | loop_gain_dc_db = -8.0545
     - ``bias_stability``: met, 8.05452 dB (at least 0) at ss_rc_low
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml bias_loop --corner ff_rc_high``
     - | iref_na = 58.414
       | iref_closed_na = 58.414
       | gain_margin_db = 7.2869
       | loop_gain_dc = 0.43217
       | loop_gain_dc_db = -7.2869
     - ``bias_stability``: met, 7.28685 dB (at least 0) at ff_rc_high
