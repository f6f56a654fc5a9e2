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

The study made 30 runs, 45 minutes of run time in all. Of these, 30 printed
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
       | code_clamp_a = 9
       | code_clamp_b = 9
       | efficiency_pct = 91.324
       | reverse_pct = 0.0014
       | reverse_forward_a_pct = 0.0001
       | reverse_forward_b_pct = 0.0001
       | reverse_clamp_a_pct = 0.0001
       | reverse_clamp_b_pct = 0.0001
       | reverse_bridge_pct = 0.0009
       | reverse_pin_pct = 0.0003
       | edges_max = 2
       | edges_min = 2
       | control_ua = 0.6629
       | control_vdd_ua = 0.5867
       | control_terminal_ua = 0.0761
       | vrect_v = 1.2012
       | drift_mv = 0.004
       | points_per_cycle = 1008
       | overshoot_v = 0.0572
     - | ``efficiency_rails``: met, 91.3236 % (at least 55) at ss_hot_low vdd=1.2
       | ``reverse_charge``: met, 0.0014 % (at most 2) at ss_hot_low vdd=1.2
       | ``switch_edges_max``: met, 2 (at most 2) at ss_hot_low vdd=1.2
       | ``switch_edges_min``: met, 2 (at least 2) at ss_hot_low vdd=1.2
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml efficiency --corner ff_cold_high --at vdd=1.8``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 9
       | code_clamp_b = 9
       | efficiency_pct = 93.345
       | reverse_pct = 0.0624
       | reverse_forward_a_pct = 0.0156
       | reverse_forward_b_pct = 0.0155
       | reverse_clamp_a_pct = 0.0154
       | reverse_clamp_b_pct = 0.0155
       | reverse_bridge_pct = 0.0004
       | reverse_pin_pct = 0.0311
       | edges_max = 2
       | edges_min = 2
       | control_ua = 1.1878
       | control_vdd_ua = 1.0582
       | control_terminal_ua = 0.1296
       | vrect_v = 1.8009
       | drift_mv = 0.0029
       | points_per_cycle = 1120
       | overshoot_v = 0.0447
     - | ``efficiency_rails``: met, 93.3446 % (at least 55) at ff_cold_high vdd=1.8
       | ``reverse_charge``: met, 0.0624 % (at most 2) at ff_cold_high vdd=1.8
       | ``switch_edges_max``: met, 2 (at most 2) at ff_cold_high vdd=1.8
       | ``switch_edges_min``: met, 2 (at least 2) at ff_cold_high vdd=1.8
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml efficiency --corner ff_hot_low --at vdd=1.2``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 9
       | code_clamp_b = 9
       | efficiency_pct = 91.829
       | reverse_pct = 0.0037
       | reverse_forward_a_pct = 0.0003
       | reverse_forward_b_pct = 0.0003
       | reverse_clamp_a_pct = 0.0001
       | reverse_clamp_b_pct = 0.0001
       | reverse_bridge_pct = 0.0029
       | reverse_pin_pct = 0.0002
       | edges_max = 2
       | edges_min = 2
       | control_ua = 0.8748
       | control_vdd_ua = 0.7761
       | control_terminal_ua = 0.0987
       | vrect_v = 1.2012
       | drift_mv = 0.0104
       | points_per_cycle = 993
       | overshoot_v = 0.0493
     - | ``efficiency_rails``: met, 91.829 % (at least 55) at ff_hot_low vdd=1.2
       | ``reverse_charge``: met, 0.0037 % (at most 2) at ff_hot_low vdd=1.2
       | ``switch_edges_max``: met, 2 (at most 2) at ff_hot_low vdd=1.2
       | ``switch_edges_min``: met, 2 (at least 2) at ff_hot_low vdd=1.2
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml efficiency --corner ss_rc_low --at vdd=1.2``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 9
       | code_clamp_b = 9
       | efficiency_pct = 89.829
       | reverse_pct = 0.0003
       | reverse_forward_a_pct = 0
       | reverse_forward_b_pct = 0
       | reverse_clamp_a_pct = 0
       | reverse_clamp_b_pct = 0
       | reverse_bridge_pct = 0.0002
       | reverse_pin_pct = 0
       | edges_max = 2
       | edges_min = 2
       | control_ua = 1.0491
       | control_vdd_ua = 0.9258
       | control_terminal_ua = 0.1234
       | vrect_v = 1.2012
       | drift_mv = 0.0132
       | points_per_cycle = 973
       | overshoot_v = 0.0642
     - | ``efficiency_rails``: met, 89.8285 % (at least 55) at ss_rc_low vdd=1.2
       | ``reverse_charge``: met, 0.0003 % (at most 2) at ss_rc_low vdd=1.2
       | ``switch_edges_max``: met, 2 (at most 2) at ss_rc_low vdd=1.2
       | ``switch_edges_min``: met, 2 (at least 2) at ss_rc_low vdd=1.2
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml efficiency --corner ff_rc_high --at vdd=1.8``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 9
       | code_clamp_b = 9
       | efficiency_pct = 94.891
       | reverse_pct = 0.2206
       | reverse_forward_a_pct = 0.0546
       | reverse_forward_b_pct = 0.0546
       | reverse_clamp_a_pct = 0.0538
       | reverse_clamp_b_pct = 0.0538
       | reverse_bridge_pct = 0.0037
       | reverse_pin_pct = 0.1082
       | edges_max = 2
       | edges_min = 2
       | control_ua = 0.7664
       | control_vdd_ua = 0.6848
       | control_terminal_ua = 0.0817
       | vrect_v = 1.8009
       | drift_mv = -0.0002
       | points_per_cycle = 1117
       | overshoot_v = 0.0621
     - | ``efficiency_rails``: met, 94.8912 % (at least 55) at ff_rc_high vdd=1.8
       | ``reverse_charge``: met, 0.2206 % (at most 2) at ff_rc_high vdd=1.8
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
       | efficiency_pct = 83.805
       | reverse_pct = 0.0065
       | reverse_forward_a_pct = 0.0002
       | reverse_forward_b_pct = 0.0002
       | reverse_clamp_a_pct = 0.0001
       | reverse_clamp_b_pct = 0.0001
       | reverse_bridge_pct = 0.0061
       | reverse_pin_pct = 0.0006
       | edges_max = 2
       | edges_min = 2
       | control_ua = 0.6291
       | control_vdd_ua = 0.5759
       | control_terminal_ua = 0.0532
       | vrect_v = 1.2002
       | drift_mv = -0.0008
       | points_per_cycle = 904
       | overshoot_v = 0.0341
       | held_cycles = 0
       | partner_lag_us = 0.0667
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ss_hot_low
       | ``late_clamp_follows_partner``: met, 0.0667 us (at most 1) at ss_hot_low
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml twin_release --corner ff_cold_high``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 43.642
       | reverse_pct = 3.5222
       | reverse_forward_a_pct = 0.8849
       | reverse_forward_b_pct = 0.8842
       | reverse_clamp_a_pct = 0.8788
       | reverse_clamp_b_pct = 0.8699
       | reverse_bridge_pct = 0.0045
       | reverse_pin_pct = 1.7692
       | edges_max = 2
       | edges_min = 2
       | control_ua = 1.0894
       | control_vdd_ua = 1.0235
       | control_terminal_ua = 0.0659
       | vrect_v = 1.8
       | drift_mv = -0.0016
       | points_per_cycle = 1057
       | overshoot_v = 0.0214
       | held_cycles = 0
       | partner_lag_us = 0.0117
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ff_cold_high
       | ``late_clamp_follows_partner``: met, 0.0117 us (at most 1) at ff_cold_high
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml twin_release --corner ff_hot_low``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 79.534
       | reverse_pct = 0.0245
       | reverse_forward_a_pct = 0.0021
       | reverse_forward_b_pct = 0.0021
       | reverse_clamp_a_pct = 0.0003
       | reverse_clamp_b_pct = 0.0003
       | reverse_bridge_pct = 0.0195
       | reverse_pin_pct = 0.0026
       | edges_max = 2
       | edges_min = 2
       | control_ua = 0.8308
       | control_vdd_ua = 0.7615
       | control_terminal_ua = 0.0693
       | vrect_v = 1.2002
       | drift_mv = 0.0008
       | points_per_cycle = 921
       | overshoot_v = 0.029
       | held_cycles = 0
       | partner_lag_us = 0.0402
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ff_hot_low
       | ``late_clamp_follows_partner``: met, 0.0402 us (at most 1) at ff_hot_low
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml twin_release --corner ss_rc_low``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 74.994
       | reverse_pct = 0.0019
       | reverse_forward_a_pct = 0.0001
       | reverse_forward_b_pct = 0.0001
       | reverse_clamp_a_pct = 0
       | reverse_clamp_b_pct = 0
       | reverse_bridge_pct = 0.0017
       | reverse_pin_pct = 0.0003
       | edges_max = 2
       | edges_min = 2
       | control_ua = 0.9924
       | control_vdd_ua = 0.9076
       | control_terminal_ua = 0.0848
       | vrect_v = 1.2002
       | drift_mv = 0.0028
       | points_per_cycle = 950
       | overshoot_v = 0.1605
       | held_cycles = 0
       | partner_lag_us = 0.0954
     - | ``late_clamp_not_held``: met, 0 (at most 0) at ss_rc_low
       | ``late_clamp_follows_partner``: met, 0.0954 us (at most 1) at ss_rc_low
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml twin_release --corner ff_rc_high``
     - | code_forward_a = 8
       | code_forward_b = 8
       | code_clamp_a = 8
       | code_clamp_b = 0
       | efficiency_pct = 57.216
       | reverse_pct = 19.356
       | reverse_forward_a_pct = 5.4467
       | reverse_forward_b_pct = 4.2314
       | reverse_clamp_a_pct = 4.2149
       | reverse_clamp_b_pct = 5.4097
       | reverse_bridge_pct = 0.0533
       | reverse_pin_pct = 9.6729
       | edges_max = 2
       | edges_min = 2
       | control_ua = 0.7188
       | control_vdd_ua = 0.6736
       | control_terminal_ua = 0.0453
       | vrect_v = 1.7999
       | drift_mv = -0.002
       | points_per_cycle = 1085
       | overshoot_v = 0.0297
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
     - | passive_v = 1.3002
       | terminal_ina_v = 1.7486
       | terminal_inb_v = 1.7249
       | active_v = 1.7503
       | terminal_max_v = 1.7486
       | takeover_cycles = 11
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300216 V (at least 1.2) at ss_hot_low
       | ``coldstart_takeover``: met, 1 (at least 1) at ss_hot_low
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml coldstart --corner ff_cold_high``
     - | passive_v = 1.3001
       | terminal_ina_v = 1.7038
       | terminal_inb_v = 1.6793
       | active_v = 1.7502
       | terminal_max_v = 1.7038
       | takeover_cycles = 10
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300078 V (at least 1.2) at ff_cold_high
       | ``coldstart_takeover``: met, 1 (at least 1) at ff_cold_high
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml coldstart --corner ff_hot_low``
     - | passive_v = 1.3001
       | terminal_ina_v = 1.5931
       | terminal_inb_v = 1.6171
       | active_v = 1.7501
       | terminal_max_v = 1.6171
       | takeover_cycles = 11
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.30015 V (at least 1.2) at ff_hot_low
       | ``coldstart_takeover``: met, 1 (at least 1) at ff_hot_low
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml coldstart --corner ss_rc_low``
     - | passive_v = 1.3002
       | terminal_ina_v = 1.8015
       | terminal_inb_v = 1.8244
       | active_v = 1.75
       | terminal_max_v = 1.8244
       | takeover_cycles = 11
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300191 V (at least 1.2) at ss_rc_low
       | ``coldstart_takeover``: met, 1 (at least 1) at ss_rc_low
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml coldstart --corner ff_rc_high``
     - | passive_v = 1.3001
       | terminal_ina_v = 1.5931
       | terminal_inb_v = 1.6171
       | active_v = 1.75
       | terminal_max_v = 1.6171
       | takeover_cycles = 10
       | takeover_edges_min = 2
       | takeover_edges_max = 2
       | takeover = 1
     - | ``coldstart_passive``: met, 1.300105 V (at least 1.2) at ff_rc_high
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
     - | iq_a_vdd_na = 744.36
       | iq_a_rail_na = 0.03
       | iq_a_ina_na = 102.92
       | iq_a_inb_na = 0
       | iq_state_a_ua = 0.8473
       | iq_b_vdd_na = 744.36
       | iq_b_rail_na = 0.03
       | iq_b_ina_na = 0
       | iq_b_inb_na = 102.92
       | iq_state_b_ua = 0.8473
       | iq_ua = 0.8473
     - ``quiescent``: met, 0.8473 uA (at most 1.5) at ss_hot_low vdd=1.8
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml quiescent --corner ff_cold_high --at vdd=1.8``
     - | iq_a_vdd_na = 1168.3
       | iq_a_rail_na = 0.02
       | iq_a_ina_na = 156.67
       | iq_a_inb_na = 0
       | iq_state_a_ua = 1.3249
       | iq_b_vdd_na = 1168.3
       | iq_b_rail_na = 0.02
       | iq_b_ina_na = 0
       | iq_b_inb_na = 156.67
       | iq_state_b_ua = 1.3249
       | iq_ua = 1.3249
     - ``quiescent``: met, 1.3249 uA (at most 1.5) at ff_cold_high vdd=1.8
   * - ``ff_hot_low``
     - ``signoff sim benches/studies.toml quiescent --corner ff_hot_low --at vdd=1.8``
     - | iq_a_vdd_na = 976.49
       | iq_a_rail_na = 0.36
       | iq_a_ina_na = 133.74
       | iq_a_inb_na = 0
       | iq_state_a_ua = 1.1106
       | iq_b_vdd_na = 976.49
       | iq_b_rail_na = 0.36
       | iq_b_ina_na = 0
       | iq_b_inb_na = 133.74
       | iq_state_b_ua = 1.1106
       | iq_ua = 1.1106
     - ``quiescent``: met, 1.1106 uA (at most 1.5) at ff_hot_low vdd=1.8
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml quiescent --corner ss_rc_low --at vdd=1.8``
     - | iq_a_vdd_na = 1186.1
       | iq_a_rail_na = 0.02
       | iq_a_ina_na = 158.99
       | iq_a_inb_na = 0
       | iq_state_a_ua = 1.3451
       | iq_b_vdd_na = 1186.1
       | iq_b_rail_na = 0.02
       | iq_b_ina_na = 0
       | iq_b_inb_na = 158.99
       | iq_state_b_ua = 1.3451
       | iq_ua = 1.3451
     - ``quiescent``: met, 1.3451 uA (at most 1.5) at ss_rc_low vdd=1.8
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml quiescent --corner ff_rc_high --at vdd=1.8``
     - | iq_a_vdd_na = 745.66
       | iq_a_rail_na = 0.36
       | iq_a_ina_na = 102.3
       | iq_a_inb_na = 0
       | iq_state_a_ua = 0.8483
       | iq_b_vdd_na = 745.66
       | iq_b_rail_na = 0.36
       | iq_b_ina_na = 0
       | iq_b_inb_na = 102.3
       | iq_state_b_ua = 0.8483
       | iq_ua = 0.8483
     - ``quiescent``: met, 0.8483 uA (at most 1.5) at ff_rc_high vdd=1.8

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
       | i_supply = -1.7952e-07
       | i_fa = 1.4963e-08
       | i_fb = 1.4963e-08
       | i_ca = 1.4767e-08
       | i_cb = 1.4767e-08
       | early_fa = 1.4963e-08
       | early_fb = 1.4963e-08
       | early_ca = 1.4767e-08
       | early_cb = 1.4767e-08
       | t_low = 0.01
       | wake_v = 0.86149
       | sleep_v = 0.75958
       | started = 1
       | iref_ramp20ms_na = 52.028
       | iq_block_na = 120.06
       | iout_ifa_na = 14.963
       | iout_ica_na = 14.767
       | iref_ramp10us_na = 52.028
     - | ``bias_startup``: met, 1 (at least 1) at ss_hot_low
       | ``wake_level``: met, 0.8614862 V (at most 1.04) at ss_hot_low
   * - ``ff_cold_high``
     - ``signoff sim benches/studies.toml bias_startup --corner ff_cold_high``
     - | ready_end = 1.8
       | vdd_end = 1.8
       | i_supply = -3.1884e-07
       | i_fa = 2.6488e-08
       | i_fb = 2.6488e-08
       | i_ca = 2.7122e-08
       | i_cb = 2.7122e-08
       | early_fa = 2.6488e-08
       | early_fb = 2.6488e-08
       | early_ca = 2.7122e-08
       | early_cb = 2.7122e-08
       | t_low = 0.0066667
       | wake_v = 0.99121
       | sleep_v = 0.9007
       | started = 1
       | iref_ramp20ms_na = 93.817
       | iq_block_na = 211.62
       | iout_ifa_na = 26.488
       | iout_ica_na = 27.122
       | iref_ramp10us_na = 93.817
     - | ``bias_startup``: met, 1 (at least 1) at ff_cold_high
       | ``wake_level``: met, 0.9912068 V (at most 1.04) at ff_cold_high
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
       | wake_v = 0.8484
       | sleep_v = 0.75061
       | started = 1
       | iref_ramp20ms_na = 69.104
       | iq_block_na = 158.74
       | iout_ifa_na = 19.849
       | iout_ica_na = 19.639
       | iref_ramp10us_na = 69.104
     - | ``bias_startup``: met, 1 (at least 1) at ff_hot_low
       | ``wake_level``: met, 0.8484017 V (at most 1.04) at ff_hot_low
   * - ``ss_rc_low``
     - ``signoff sim benches/studies.toml bias_startup --corner ss_rc_low``
     - | ready_end = 1.2
       | vdd_end = 1.2
       | i_supply = -2.9229e-07
       | i_fa = 2.4408e-08
       | i_fb = 2.4408e-08
       | i_ca = 2.3438e-08
       | i_cb = 2.3438e-08
       | early_fa = 2.4408e-08
       | early_fb = 2.4408e-08
       | early_ca = 2.3438e-08
       | early_cb = 2.3438e-08
       | t_low = 0.01
       | wake_v = 1.0132
       | sleep_v = 0.92762
       | started = 1
       | iref_ramp20ms_na = 83.73
       | iq_block_na = 196.6
       | iout_ifa_na = 24.407
       | iout_ica_na = 23.438
       | iref_ramp10us_na = 83.73
     - | ``bias_startup``: met, 1 (at least 1) at ss_rc_low
       | ``wake_level``: met, 1.013211 V (at most 1.04) at ss_rc_low
   * - ``ff_rc_high``
     - ``signoff sim benches/studies.toml bias_startup --corner ff_rc_high``
     - | ready_end = 1.8
       | vdd_end = 1.8
       | i_supply = -1.9934e-07
       | i_fa = 1.6553e-08
       | i_fb = 1.6553e-08
       | i_ca = 1.7222e-08
       | i_cb = 1.7222e-08
       | early_fa = 1.6553e-08
       | early_fb = 1.6553e-08
       | early_ca = 1.7222e-08
       | early_cb = 1.7222e-08
       | t_low = 0.0066667
       | wake_v = 0.82852
       | sleep_v = 0.72076
       | started = 1
       | iref_ramp20ms_na = 59.106
       | iq_block_na = 131.79
       | iout_ifa_na = 16.553
       | iout_ica_na = 17.222
       | iref_ramp10us_na = 59.106
     - | ``bias_startup``: met, 1 (at least 1) at ff_rc_high
       | ``wake_level``: met, 0.828519 V (at most 1.04) at ff_rc_high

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
