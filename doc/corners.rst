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

Every figure below comes from the forward and clamp cores, the bias and the
passive bridge extracted from their drawn layout and the four drivers as
schematic, from the run whose command line stands in its table row, and each
row is held to its sign-off limit. The deck, log and printed output of each
run are kept in ``build/crossings/BENCH/CORNER/``.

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

The study made 30 runs, 32 minutes of run time in all. Of these, 30 printed
figures and none failed. Of the 60 rows judged, 1 was missed. A missed row
is a result of the study, and a failed run is never counted as a pass.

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
       | efficiency_pct = 91.204
       | reverse_pct = 0.0148
       | reverse_forward_a_pct = 0
       | reverse_forward_b_pct = 0
       | reverse_clamp_a_pct = 0
       | reverse_clamp_b_pct = 0
       | reverse_bridge_pct = 0.0147
       | reverse_pin_pct = 0.0037
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2012
       | drift_mv = -0.0128
       | points_per_cycle = 978
       | overshoot_v = 0.056
     - | ``efficiency_rails``: met, 91.2044 % (at least 55) at ss_hot_low vdd=1.2
       | ``reverse_charge``: met, 0.0148 % (at most 2) at ss_hot_low vdd=1.2
       | ``switch_edges_max``: met, 2 (at most 2) at ss_hot_low vdd=1.2
       | ``switch_edges_min``: met, 2 (at least 2) at ss_hot_low vdd=1.2
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml efficiency --corner ff_cold_high --at vdd=1.8``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 8
       | efficiency_pct = 92.96
       | reverse_pct = 0.0448
       | reverse_forward_a_pct = 0.0059
       | reverse_forward_b_pct = 0.0059
       | reverse_clamp_a_pct = 0.0059
       | reverse_clamp_b_pct = 0.0059
       | reverse_bridge_pct = 0.0211
       | reverse_pin_pct = 0.0181
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.8009
       | drift_mv = -0.0381
       | points_per_cycle = 1143
       | overshoot_v = 0.0317
     - | ``efficiency_rails``: met, 92.9604 % (at least 55) at ff_cold_high vdd=1.8
       | ``reverse_charge``: met, 0.0448 % (at most 2) at ff_cold_high vdd=1.8
       | ``switch_edges_max``: met, 2 (at most 2) at ff_cold_high vdd=1.8
       | ``switch_edges_min``: met, 2 (at least 2) at ff_cold_high vdd=1.8
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml efficiency --corner ff_hot_low --at vdd=1.2``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 8
       | efficiency_pct = 90.724
       | reverse_pct = 1.0351
       | reverse_forward_a_pct = 0.0003
       | reverse_forward_b_pct = 0.0003
       | reverse_clamp_a_pct = 0.0001
       | reverse_clamp_b_pct = 0.0001
       | reverse_bridge_pct = 1.0343
       | reverse_pin_pct = 0.1289
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2012
       | drift_mv = -0.0326
       | points_per_cycle = 1020
       | overshoot_v = 0.0835
     - | ``efficiency_rails``: met, 90.7235 % (at least 55) at ff_hot_low vdd=1.2
       | ``reverse_charge``: met, 1.0351 % (at most 2) at ff_hot_low vdd=1.2
       | ``switch_edges_max``: met, 2 (at most 2) at ff_hot_low vdd=1.2
       | ``switch_edges_min``: met, 2 (at least 2) at ff_hot_low vdd=1.2
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml efficiency --corner ss_rc_low --at vdd=1.2``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 8
       | efficiency_pct = 89.656
       | reverse_pct = 0.0003
       | reverse_forward_a_pct = 0
       | reverse_forward_b_pct = 0
       | reverse_clamp_a_pct = 0
       | reverse_clamp_b_pct = 0
       | reverse_bridge_pct = 0.0003
       | reverse_pin_pct = 0
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2013
       | drift_mv = 0.0157
       | points_per_cycle = 899
       | overshoot_v = 0.0641
     - | ``efficiency_rails``: met, 89.6559 % (at least 55) at ss_rc_low vdd=1.2
       | ``reverse_charge``: met, 0.0003 % (at most 2) at ss_rc_low vdd=1.2
       | ``switch_edges_max``: met, 2 (at most 2) at ss_rc_low vdd=1.2
       | ``switch_edges_min``: met, 2 (at least 2) at ss_rc_low vdd=1.2
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml efficiency --corner ff_rc_high --at vdd=1.8``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 8
       | efficiency_pct = 93.105
       | reverse_pct = 1.8215
       | reverse_forward_a_pct = 0.072
       | reverse_forward_b_pct = 0.072
       | reverse_clamp_a_pct = 0.0896
       | reverse_clamp_b_pct = 0.0896
       | reverse_bridge_pct = 1.4984
       | reverse_pin_pct = 0.3359
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.8009
       | drift_mv = 0.0359
       | points_per_cycle = 1029
       | overshoot_v = 0.0995
     - | ``efficiency_rails``: met, 93.1052 % (at least 55) at ff_rc_high vdd=1.8
       | ``reverse_charge``: met, 1.8215 % (at most 2) at ff_rc_high vdd=1.8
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
       | efficiency_pct = 82.93
       | reverse_pct = 0.0932
       | reverse_forward_a_pct = 0.0001
       | reverse_forward_b_pct = 0.0001
       | reverse_clamp_a_pct = 0.0001
       | reverse_clamp_b_pct = 0.0001
       | reverse_bridge_pct = 0.0927
       | reverse_pin_pct = 0.0501
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2002
       | drift_mv = 0.0335
       | points_per_cycle = 854
       | overshoot_v = 0.094
       | held_cycles = 0
       | partner_lag_us = 0.0542
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ss_hot_low
       | ``late_clamp_follows_partner``: met, 0.0542 us (at most 1) at ss_hot_low
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml twin_release --corner ff_cold_high``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 39.37
       | reverse_pct = 0.5806
       | reverse_forward_a_pct = 0.0837
       | reverse_forward_b_pct = 0.0837
       | reverse_clamp_a_pct = 0.0852
       | reverse_clamp_b_pct = 0.0774
       | reverse_bridge_pct = 0.2506
       | reverse_pin_pct = 0.34
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.8
       | drift_mv = 0.0026
       | points_per_cycle = 1067
       | overshoot_v = 0.1248
       | held_cycles = 0
       | partner_lag_us = 0.0074
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ff_cold_high
       | ``late_clamp_follows_partner``: met, 0.0074 us (at most 1) at ff_cold_high
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml twin_release --corner ff_hot_low``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 73.028
       | reverse_pct = 5.9725
       | reverse_forward_a_pct = 0.0016
       | reverse_forward_b_pct = 0.0016
       | reverse_clamp_a_pct = 0.0005
       | reverse_clamp_b_pct = 0.0005
       | reverse_bridge_pct = 5.9683
       | reverse_pin_pct = 1.678
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2002
       | drift_mv = 0.0138
       | points_per_cycle = 1000
       | overshoot_v = 0.0733
       | held_cycles = 0
       | partner_lag_us = 0.0318
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ff_hot_low
       | ``late_clamp_follows_partner``: met, 0.0318 us (at most 1) at ff_hot_low
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml twin_release --corner ss_rc_low``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 73.587
       | reverse_pct = 0.0021
       | reverse_forward_a_pct = 0.0001
       | reverse_forward_b_pct = 0.0001
       | reverse_clamp_a_pct = 0
       | reverse_clamp_b_pct = 0
       | reverse_bridge_pct = 0.0018
       | reverse_pin_pct = 0.0005
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.2002
       | drift_mv = -0.004
       | points_per_cycle = 961
       | overshoot_v = 0.1617
       | held_cycles = 0
       | partner_lag_us = 0.0801
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ss_rc_low
       | ``late_clamp_follows_partner``: met, 0.0801 us (at most 1) at ss_rc_low
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml twin_release --corner ff_rc_high``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 40.458
       | reverse_pct = 27.736
       | reverse_forward_a_pct = 2.6933
       | reverse_forward_b_pct = 2.0842
       | reverse_clamp_a_pct = 2.732
       | reverse_clamp_b_pct = 3.3911
       | reverse_bridge_pct = 16.836
       | reverse_pin_pct = 10.486
       | edges_max = 2
       | edges_min = 2
       | vrect_v = 1.7999
       | drift_mv = -0.0166
       | points_per_cycle = 1031
       | overshoot_v = 0.0824
       | held_cycles = 0
       | partner_lag_us = 0.0075
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ff_rc_high
       | ``late_clamp_follows_partner``: met, 0.0075 us (at most 1) at ff_rc_high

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
       | terminal_ina_v = 1.7421
       | terminal_inb_v = 1.7223
       | active_v = 1.7502
       | terminal_max_v = 1.7421
       | takeover_cycles = 11
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300293 V (at least 1.2) at ss_hot_low
       | ``coldstart_takeover``: met, 1 (at least 1) at ss_hot_low
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml coldstart --corner ff_cold_high``
     - | passive_v = 1.3001
       | terminal_ina_v = 1.6587
       | terminal_inb_v = 1.6838
       | active_v = 1.7502
       | terminal_max_v = 1.6838
       | takeover_cycles = 10
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300113 V (at least 1.2) at ff_cold_high
       | ``coldstart_takeover``: met, 1 (at least 1) at ff_cold_high
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml coldstart --corner ff_hot_low``
     - | passive_v = 1.3003
       | terminal_ina_v = 1.5879
       | terminal_inb_v = 1.6092
       | active_v = 1.7502
       | terminal_max_v = 1.6092
       | takeover_cycles = 11
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300252 V (at least 1.2) at ff_hot_low
       | ``coldstart_takeover``: met, 1 (at least 1) at ff_hot_low
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml coldstart --corner ss_rc_low``
     - | passive_v = 1.3001
       | terminal_ina_v = 1.8035
       | terminal_inb_v = 1.8261
       | active_v = 1.7502
       | terminal_max_v = 1.8261
       | takeover_cycles = 11
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300131 V (at least 1.2) at ss_rc_low
       | ``coldstart_takeover``: met, 1 (at least 1) at ss_rc_low
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml coldstart --corner ff_rc_high``
     - | passive_v = 1.3
       | terminal_ina_v = 1.5879
       | terminal_inb_v = 1.6089
       | active_v = 1.7502
       | terminal_max_v = 1.6089
       | takeover_cycles = 11
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300001 V (at least 1.2) at ff_rc_high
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
     - | supply_a_na = 677.46
       | term_a_na = 16.035
       | supply_b_na = 677.46
       | term_b_na = 16.035
       | iq_state_a_ua = 0.69349
       | iq_state_b_ua = 0.69349
       | iq_ua = 0.69349
     - ``quiescent``: met, 0.693495 uA (at most 1.5) at ss_hot_low vdd=1.8
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml quiescent --corner ff_cold_high --at vdd=1.8``
     - | supply_a_na = 1041.5
       | term_a_na = 20.527
       | supply_b_na = 1041.5
       | term_b_na = 20.527
       | iq_state_a_ua = 1.062
       | iq_state_b_ua = 1.062
       | iq_ua = 1.062
     - ``quiescent``: met, 1.06205 uA (at most 1.5) at ff_cold_high vdd=1.8
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml quiescent --corner ff_hot_low --at vdd=1.8``
     - | supply_a_na = 1193.5
       | term_a_na = -275.88
       | supply_b_na = 1193.5
       | term_b_na = -275.88
       | iq_state_a_ua = 0.91759
       | iq_state_b_ua = 0.91759
       | iq_ua = 0.91759
     - ``quiescent``: met, 0.917592 uA (at most 1.5) at ff_hot_low vdd=1.8
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml quiescent --corner ss_rc_low --at vdd=1.8``
     - | supply_a_na = 1042
       | term_a_na = 22.751
       | supply_b_na = 1042
       | term_b_na = 22.751
       | iq_state_a_ua = 1.0648
       | iq_state_b_ua = 1.0648
       | iq_ua = 1.0648
     - ``quiescent``: met, 1.0648 uA (at most 1.5) at ss_rc_low vdd=1.8
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml quiescent --corner ff_rc_high --at vdd=1.8``
     - | supply_a_na = 989.59
       | term_a_na = -281.55
       | supply_b_na = 989.59
       | term_b_na = -281.55
       | iq_state_a_ua = 0.70804
       | iq_state_b_ua = 0.70804
       | iq_ua = 0.70804
     - ``quiescent``: met, 0.708036 uA (at most 1.5) at ff_rc_high vdd=1.8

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
     - | ready_end = 1.2
       | vdd_end = 1.2
       | i_supply = -1.7953e-07
       | i_fa = 1.4968e-08
       | i_fb = 1.4968e-08
       | i_ca = 1.4767e-08
       | i_cb = 1.4767e-08
       | early_fa = 1.4968e-08
       | early_fb = 1.4968e-08
       | early_ca = 1.4767e-08
       | early_cb = 1.4767e-08
       | t_low = 0.01
       | wake_v = 0.90411
       | sleep_v = 0.79562
       | started = 1
       | iref_ramp20ms_na = 52.035
       | iq_block_na = 120.06
       | iout_ifa_na = 14.968
       | iout_ica_na = 14.767
       | iref_ramp10us_na = 52.035
     - | ``bias_startup``: met, 1 (at least 1) at ss_hot_low
       | ``wake_level``: met, 0.90411 V (at most 1.04) at ss_hot_low
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml bias_startup --corner ff_cold_high``
     - | ready_end = 1.8
       | vdd_end = 1.8
       | i_supply = -3.1884e-07
       | i_fa = 2.6491e-08
       | i_fb = 2.6491e-08
       | i_ca = 2.7122e-08
       | i_cb = 2.7122e-08
       | early_fa = 2.6491e-08
       | early_fb = 2.6491e-08
       | early_ca = 2.7122e-08
       | early_cb = 2.7122e-08
       | t_low = 0.0066667
       | wake_v = 1.0202
       | sleep_v = 0.92321
       | started = 1
       | iref_ramp20ms_na = 93.822
       | iq_block_na = 211.62
       | iout_ifa_na = 26.491
       | iout_ica_na = 27.122
       | iref_ramp10us_na = 93.822
     - | ``bias_startup``: met, 1 (at least 1) at ff_cold_high
       | ``wake_level``: met, 1.020247 V (at most 1.04) at ff_cold_high
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml bias_startup --corner ff_hot_low``
     - | ready_end = 1.2
       | vdd_end = 1.2
       | i_supply = -2.3772e-07
       | i_fa = 1.9849e-08
       | i_fb = 1.9849e-08
       | i_ca = 1.9639e-08
       | i_cb = 1.9639e-08
       | early_fa = 1.9849e-08
       | early_fb = 1.9849e-08
       | early_ca = 1.9639e-08
       | early_cb = 1.9639e-08
       | t_low = 0.01
       | wake_v = 0.8943
       | sleep_v = 0.78965
       | started = 1
       | iref_ramp20ms_na = 69.104
       | iq_block_na = 158.74
       | iout_ifa_na = 19.849
       | iout_ica_na = 19.639
       | iref_ramp10us_na = 69.104
     - | ``bias_startup``: met, 1 (at least 1) at ff_hot_low
       | ``wake_level``: met, 0.8943022 V (at most 1.04) at ff_hot_low
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml bias_startup --corner ss_rc_low``
     - | ready_end = 1.2
       | vdd_end = 1.2
       | i_supply = -2.9233e-07
       | i_fa = 2.4427e-08
       | i_fb = 2.4427e-08
       | i_ca = 2.344e-08
       | i_cb = 2.344e-08
       | early_fa = 2.4427e-08
       | early_fb = 2.4427e-08
       | early_ca = 2.344e-08
       | early_cb = 2.344e-08
       | t_low = 0.01
       | wake_v = 1.0436
       | sleep_v = 0.9486
       | started = 1
       | iref_ramp20ms_na = 83.766
       | iq_block_na = 196.6
       | iout_ifa_na = 24.427
       | iout_ica_na = 23.44
       | iref_ramp10us_na = 83.766
     - | ``bias_startup``: met, 1 (at least 1) at ss_rc_low
       | ``wake_level``: missed, 1.0436 V (at most 1.04) at ss_rc_low
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml bias_startup --corner ff_rc_high``
     - | ready_end = 1.8
       | vdd_end = 1.8
       | i_supply = -1.9933e-07
       | i_fa = 1.6552e-08
       | i_fb = 1.6552e-08
       | i_ca = 1.7221e-08
       | i_cb = 1.7221e-08
       | early_fa = 1.6552e-08
       | early_fb = 1.6552e-08
       | early_ca = 1.7221e-08
       | early_cb = 1.7221e-08
       | t_low = 0.0066667
       | wake_v = 0.8735
       | sleep_v = 0.76144
       | started = 1
       | iref_ramp20ms_na = 59.103
       | iq_block_na = 131.78
       | iout_ifa_na = 16.552
       | iout_ica_na = 17.221
       | iref_ramp10us_na = 59.103
     - | ``bias_startup``: met, 1 (at least 1) at ff_rc_high
       | ``wake_level``: met, 0.8734991 V (at most 1.04) at ff_rc_high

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
     - | iref_na = 52.003
       | iref_closed_na = 52.003
       | gain_margin_db = 6.3001
       | loop_gain_dc = 0.48416
       | loop_gain_dc_db = -6.3001
     - ``bias_stability``: met, 6.3001 dB (at least 0) at ss_hot_low
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml bias_loop --corner ff_cold_high``
     - | iref_na = 90.498
       | iref_closed_na = 90.498
       | gain_margin_db = 9.0188
       | loop_gain_dc = 0.35405
       | loop_gain_dc_db = -9.0188
     - ``bias_stability``: met, 9.0188 dB (at least 0) at ff_cold_high
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml bias_loop --corner ff_hot_low``
     - | iref_na = 68.411
       | iref_closed_na = 68.411
       | gain_margin_db = 6.6412
       | loop_gain_dc = 0.46552
       | loop_gain_dc_db = -6.6412
     - ``bias_stability``: met, 6.6412 dB (at least 0) at ff_hot_low
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml bias_loop --corner ss_rc_low``
     - | iref_na = 85.537
       | iref_closed_na = 85.537
       | gain_margin_db = 8.2567
       | loop_gain_dc = 0.38651
       | loop_gain_dc_db = -8.2567
     - ``bias_stability``: met, 8.2567 dB (at least 0) at ss_rc_low
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml bias_loop --corner ff_rc_high``
     - | iref_na = 55.98
       | iref_closed_na = 55.98
       | gain_margin_db = 7.0823
       | loop_gain_dc = 0.44247
       | loop_gain_dc_db = -7.0823
     - ``bias_stability``: met, 7.0823 dB (at least 0) at ff_rc_high
