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

The study made 30 runs, 48 minutes of run time in all. Of these, 30 printed
figures and none failed. Of the 55 rows judged, none were missed. A missed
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
       | efficiency_pct = 91.593
       | reverse_pct = 0.0041
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2012
       | drift_mv = 0.0066
       | points_per_cycle = 964
       | overshoot_v = 0.0524
     - | ``efficiency_rails``: met, 91.5931 % (at least 55) at ss_hot_low vdd=1.2
       | ``reverse_charge``: met, 0.0041 % (at most 2) at ss_hot_low vdd=1.2
       | ``switch_edges_max``: met, 2 (at most 2) at ss_hot_low vdd=1.2
       | ``switch_edges_min``: met, 2 (at least 2) at ss_hot_low vdd=1.2
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml efficiency --corner ff_cold_high --at vdd=1.8``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 8
       | efficiency_pct = 92.68
       | reverse_pct = 0.0179
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.8009
       | drift_mv = 0.0021
       | points_per_cycle = 1093
       | overshoot_v = 0.0242
     - | ``efficiency_rails``: met, 92.6803 % (at least 55) at ff_cold_high vdd=1.8
       | ``reverse_charge``: met, 0.0179 % (at most 2) at ff_cold_high vdd=1.8
       | ``switch_edges_max``: met, 2 (at most 2) at ff_cold_high vdd=1.8
       | ``switch_edges_min``: met, 2 (at least 2) at ff_cold_high vdd=1.8
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml efficiency --corner ff_hot_low --at vdd=1.2``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 8
       | efficiency_pct = 90.726
       | reverse_pct = 0.1373
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2011
       | drift_mv = -0.0063
       | points_per_cycle = 1052
       | overshoot_v = 0.0752
     - | ``efficiency_rails``: met, 90.7256 % (at least 55) at ff_hot_low vdd=1.2
       | ``reverse_charge``: met, 0.1373 % (at most 2) at ff_hot_low vdd=1.2
       | ``switch_edges_max``: met, 2 (at most 2) at ff_hot_low vdd=1.2
       | ``switch_edges_min``: met, 2 (at least 2) at ff_hot_low vdd=1.2
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml efficiency --corner ss_rc_low --at vdd=1.2``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 8
       | efficiency_pct = 90.19
       | reverse_pct = 0
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2012
       | drift_mv = -0.0096
       | points_per_cycle = 978
       | overshoot_v = 0.0596
     - | ``efficiency_rails``: met, 90.1902 % (at least 55) at ss_rc_low vdd=1.2
       | ``reverse_charge``: met, 0 % (at most 2) at ss_rc_low vdd=1.2
       | ``switch_edges_max``: met, 2 (at most 2) at ss_rc_low vdd=1.2
       | ``switch_edges_min``: met, 2 (at least 2) at ss_rc_low vdd=1.2
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml efficiency --corner ff_rc_high --at vdd=1.8``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 8
       | efficiency_pct = 92.641
       | reverse_pct = 0.3267
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.8009
       | drift_mv = -0.0188
       | points_per_cycle = 1075
       | overshoot_v = 0.0918
     - | ``efficiency_rails``: met, 92.6411 % (at least 55) at ff_rc_high vdd=1.8
       | ``reverse_charge``: met, 0.3267 % (at most 2) at ff_rc_high vdd=1.8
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
       | efficiency_pct = 83.976
       | reverse_pct = 0.0553
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2002
       | drift_mv = 0.0259
       | points_per_cycle = 846
       | overshoot_v = 0.0884
       | held_cycles = 0
       | partner_lag_us = 0.0549
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ss_hot_low
       | ``late_clamp_follows_partner``: met, 0.0549 us (at most 1) at ss_hot_low
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml twin_release --corner ff_cold_high``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 36.289
       | reverse_pct = 0.344
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.8
       | drift_mv = -0.0006
       | points_per_cycle = 1104
       | overshoot_v = 0.1211
       | held_cycles = 0
       | partner_lag_us = 0.008
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ff_cold_high
       | ``late_clamp_follows_partner``: met, 0.008 us (at most 1) at ff_cold_high
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml twin_release --corner ff_hot_low``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 71.41
       | reverse_pct = 1.7915
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2002
       | drift_mv = -0.0352
       | points_per_cycle = 806
       | overshoot_v = 0.0687
       | held_cycles = 0
       | partner_lag_us = 0.0334
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ff_hot_low
       | ``late_clamp_follows_partner``: met, 0.0334 us (at most 1) at ff_hot_low
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml twin_release --corner ss_rc_low``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 75.119
       | reverse_pct = 0.0003
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2002
       | drift_mv = 0.0025
       | points_per_cycle = 907
       | overshoot_v = 0.1485
       | held_cycles = 0
       | partner_lag_us = 0.08
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ss_rc_low
       | ``late_clamp_follows_partner``: met, 0.08 us (at most 1) at ss_rc_low
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml twin_release --corner ff_rc_high``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 35.727
       | reverse_pct = 11.384
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.7999
       | drift_mv = 0.0041
       | points_per_cycle = 1021
       | overshoot_v = 0.0817
       | held_cycles = 0
       | partner_lag_us = 0.0082
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ff_rc_high
       | ``late_clamp_follows_partner``: met, 0.0082 us (at most 1) at ff_rc_high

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
     - | passive_v = 1.3003
       | terminal_ina_v = 1.7392
       | terminal_inb_v = 1.7203
       | active_v = 1.7502
       | terminal_max_v = 1.7392
       | takeover_cycles = 10
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300324 V (at least 1.2) at ss_hot_low
       | ``coldstart_takeover``: met, 1 (at least 1) at ss_hot_low
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml coldstart --corner ff_cold_high``
     - | passive_v = 1.3
       | terminal_ina_v = 1.66
       | terminal_inb_v = 1.6852
       | active_v = 1.7501
       | terminal_max_v = 1.6852
       | takeover_cycles = 11
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.30003 V (at least 1.2) at ff_cold_high
       | ``coldstart_takeover``: met, 1 (at least 1) at ff_cold_high
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml coldstart --corner ff_hot_low``
     - | passive_v = 1.3
       | terminal_ina_v = 1.5864
       | terminal_inb_v = 1.6093
       | active_v = 1.7501
       | terminal_max_v = 1.6093
       | takeover_cycles = 10
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300013 V (at least 1.2) at ff_hot_low
       | ``coldstart_takeover``: met, 1 (at least 1) at ff_hot_low
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml coldstart --corner ss_rc_low``
     - | passive_v = 1.3002
       | terminal_ina_v = 1.8021
       | terminal_inb_v = 1.8246
       | active_v = 1.7501
       | terminal_max_v = 1.8246
       | takeover_cycles = 10
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.30019 V (at least 1.2) at ss_rc_low
       | ``coldstart_takeover``: met, 1 (at least 1) at ss_rc_low
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml coldstart --corner ff_rc_high``
     - | passive_v = 1.3002
       | terminal_ina_v = 1.5863
       | terminal_inb_v = 1.6094
       | active_v = 1.7502
       | terminal_max_v = 1.6094
       | takeover_cycles = 11
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.30017 V (at least 1.2) at ff_rc_high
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
     - | supply_a_na = 637.26
       | term_a_na = 14.853
       | supply_b_na = 637.26
       | term_b_na = 14.853
       | iq_state_a_ua = 0.65211
       | iq_state_b_ua = 0.65211
       | iq_ua = 0.65211
     - ``quiescent``: met, 0.652111 uA (at most 1.5) at ss_hot_low vdd=1.8
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml quiescent --corner ff_cold_high --at vdd=1.8``
     - | supply_a_na = 1098.8
       | term_a_na = 19.985
       | supply_b_na = 1098.8
       | term_b_na = 19.985
       | iq_state_a_ua = 1.1188
       | iq_state_b_ua = 1.1188
       | iq_ua = 1.1188
     - ``quiescent``: met, 1.11881 uA (at most 1.5) at ff_cold_high vdd=1.8
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml quiescent --corner ff_hot_low --at vdd=1.8``
     - | supply_a_na = 1276.1
       | term_a_na = -306.2
       | supply_b_na = 1276.1
       | term_b_na = -306.2
       | iq_state_a_ua = 0.96991
       | iq_state_b_ua = 0.96991
       | iq_ua = 0.96991
     - ``quiescent``: met, 0.969911 uA (at most 1.5) at ff_hot_low vdd=1.8
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml quiescent --corner ss_rc_low --at vdd=1.8``
     - | supply_a_na = 985.01
       | term_a_na = 22.308
       | supply_b_na = 985.01
       | term_b_na = 22.308
       | iq_state_a_ua = 1.0073
       | iq_state_b_ua = 1.0073
       | iq_ua = 1.0073
     - ``quiescent``: met, 1.00732 uA (at most 1.5) at ss_rc_low vdd=1.8
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml quiescent --corner ff_rc_high --at vdd=1.8``
     - | supply_a_na = 1061.1
       | term_a_na = -312.04
       | supply_b_na = 1061.1
       | term_b_na = -312.04
       | iq_state_a_ua = 0.74903
       | iq_state_b_ua = 0.74903
       | iq_ua = 0.74903
     - ``quiescent``: met, 0.749029 uA (at most 1.5) at ff_rc_high vdd=1.8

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
       | i_x = 7.1381e-09
       | i_e = 6.8183e-09
       | t_low = 0.01
       | wake_v = 1.0085
       | sleep_v = 0.89168
       | started = 1
       | iref_ramp20ms_na = 49.345
       | iref_ramp10us_na = 49.345
       | startup_branch_na = 0.0035941
       | iq_beta_na = 99.189
       | iq_ready_na = 13.956
       | iq_block_na = 113.17
       | iout_ifa_na = 13.882
       | iout_ica_na = 13.715
     - ``bias_startup``: met, 1 (at least 1) at ss_hot_low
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
       | i_x = 1.6276e-08
       | i_e = 1.4699e-08
       | t_low = 0.0066667
       | wake_v = 1.147
       | sleep_v = 1.0269
       | started = 1
       | iref_ramp20ms_na = 93.719
       | iref_ramp10us_na = 93.719
       | startup_branch_na = 0.0073598
       | iq_beta_na = 189.82
       | iq_ready_na = 30.975
       | iq_block_na = 220.83
       | iout_ifa_na = 28.055
       | iout_ica_na = 28.807
     - ``bias_startup``: met, 1 (at least 1) at ff_cold_high
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml bias_startup --corner ff_hot_low``
     - | iref_end = 7.1639e-08
       | iref_early = 7.1639e-08
       | ready_end = 1.2
       | vdd_end = 1.2
       | i_startup = 1.4613e-10
       | i_supply = -2.5173e-07
       | i_fa = 2.1217e-08
       | i_fb = 2.1217e-08
       | i_ca = 2.1005e-08
       | i_cb = 2.1005e-08
       | i_m3 = 7.2819e-08
       | i_m4 = 7.164e-08
       | i_x = 1.1588e-08
       | i_e = 1.1065e-08
       | t_low = 0.01
       | wake_v = 1.0353
       | sleep_v = 0.90947
       | started = 1
       | iref_ramp20ms_na = 71.639
       | iref_ramp10us_na = 71.639
       | startup_branch_na = 0.14613
       | iq_beta_na = 144.46
       | iq_ready_na = 22.653
       | iq_block_na = 167.29
       | iout_ifa_na = 21.217
       | iout_ica_na = 21.005
     - ``bias_startup``: met, 1 (at least 1) at ff_hot_low
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml bias_startup --corner ss_rc_low``
     - | iref_end = 8.2081e-08
       | iref_early = 8.2081e-08
       | ready_end = 1.2
       | vdd_end = 1.2
       | i_startup = 1.6632e-12
       | i_supply = -2.7683e-07
       | i_fa = 2.2876e-08
       | i_fb = 2.2876e-08
       | i_ca = 2.1922e-08
       | i_cb = 2.1922e-08
       | i_m3 = 8.224e-08
       | i_m4 = 8.2081e-08
       | i_x = 1.1645e-08
       | i_e = 1.1251e-08
       | t_low = 0.01
       | wake_v = 1.1263
       | sleep_v = 1.0086
       | started = 1
       | iref_ramp20ms_na = 82.081
       | iref_ramp10us_na = 82.081
       | startup_branch_na = 0.0016632
       | iq_beta_na = 164.32
       | iq_ready_na = 22.896
       | iq_block_na = 187.24
       | iout_ifa_na = 22.876
       | iout_ica_na = 21.922
     - ``bias_startup``: met, 1 (at least 1) at ss_rc_low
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
       | i_x = 1.0097e-08
       | i_e = 9.2071e-09
       | t_low = 0.0066667
       | wake_v = 1.0039
       | sleep_v = 0.88302
       | started = 1
       | iref_ramp20ms_na = 58.414
       | iref_ramp10us_na = 58.414
       | startup_branch_na = 0.16194
       | iq_beta_na = 118.91
       | iq_ready_na = 19.304
       | iq_block_na = 138.41
       | iout_ifa_na = 17.638
       | iout_ica_na = 18.344
     - ``bias_startup``: met, 1 (at least 1) at ff_rc_high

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
