.. ----------------------------------------------------------------------------
.. design_review.rst    Review findings, fixes and covering runs
.. ----------------------------------------------------------------------------

=============================
Design review of the rectifier
=============================

1. Findings
===========

The plan was reviewed by reading, with each fault worked as a concrete
case. The table below lists every fault found, the fix now in the circuit
or the bench, and the test or run that covers it. R1 to R7 come from the
first review of the architecture, C1 to C4 from the second review of the
plan and the specification, R8 to R12 from the review of the first
transistor-level cut, R13 and R14 from the review of the loss model,
R15 to R18 from the review of the landed design, each checked by a run on
the landed netlists before it was fixed, R19 to R21 from the drawing
of the clamp cores, the bias and the passive bridge, and R22 to R26 from
the review of the drawn blocks, each checked by a run on the drawn
netlists.
"Pending" means the covering run is not built yet and is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A switch trimmed to code 0 never opens at typical, because 50 uA through
       130 ohm stays short of a -15 mV threshold. Both clamps stay closed, the
       source circulates through ``pgnd`` and every trim step reads early.
     - high
     - Same-type interlock in every core, a twin's new request resets the
       armed node of a closed switch, and an on-resistance floor of 400 ohm
       at ff, 1.8 V.
     - ``efficiency`` and ``rated`` (``edges_min`` = 2 and the rail rows); the
       trim codes printed by both trim benches; ``codes_zero`` with every
       comparator at code 0 (rows ``latest_codes_release`` and
       ``latest_codes_edges``).
   * - R2
     - One reverse decision per cycle drives two comparators of a pair to one
       code.
     - high
     - Each decision reads only the half cycle of the switch under trim
       (``measure.trim_window``).
     - ``tests/test_measure.py`` (a dip in the other half cycle is ignored);
       ``offset`` over 20 seeds: pending.
   * - R3
     - An early turn-off lets the comparator close the switch again, 4 to 10
       gate edges a cycle.
     - high
     - One-shot: the armed node is reset for about 0.2 us after every
       opening and ``armed_ok`` blocks a new closure at once. It is set again
       only when the comparator of the other switch on the same terminal
       requests, which happens once the terminal has swung to the other rail.
     - ``switch_edges_max`` and ``switch_edges_min`` in ``efficiency``;
       ``coldstart_takeover``; ``typical_takeover``; ``codes_fifteen`` with
       every comparator at code 15 (rows ``earliest_codes_edges`` and
       ``earliest_codes_closing``).
   * - R4
     - At ff, 1.8 V a one-step late residual at 100 ohm returns 7.6 % of the
       forward charge.
     - high
     - The trim ends on the lowest code that reads early; the power switches
       are sized for at least 400 ohm at ff, 1.8 V, 70 C.
     - ``reverse_charge`` at every corner and both rails, with the codes
       trimmed at 27 C used at 0 C (slow) and 70 C (fast).
   * - R5
     - "Sign of charge" reads early at every code and "any reverse charge"
       late at every code.
     - high
     - A step reads late when the lowest ``vrect`` pin current in the half
       cycle under trim is below -1 uA. The current is read through a 2 us
       average, because the gate of a closing forward switch couples
       spikes of about -56 uA lasting under 1 ns into the pin, and the raw
       minimum read late at every code.
     - ``tests/test_measure.py`` (dip of -2 uA late, -0.3 uA floor early, dip
       outside the window ignored, 1 ns spike averaged away, missing data
       raises).
   * - R6
     - The forward comparators' input branches draw from the terminals, so a
       ``vdd``-only quiescent current reads about 0.5 uA low.
     - medium
     - The quiescent current is the ``vdd`` current plus both terminal
       currents, with the terminals held high and low, then swapped.
     - ``quiescent`` prints both states and the split.
   * - R7
     - With ``en`` low the terminals reach the rail plus a diode drop, above
       1.95 V once the rail passes 1.45 V.
     - medium
     - The ``en``-low run stops when the rail passes 1.3 V; ``en`` may be low
       only while the rail is at most 1.45 V.
     - ``coldstart`` prints ``terminal_max_v``.
   * - C1
     - With unequal terminal capacitances one terminal reaches the rail about
       12 us before the other passes ground. The forward switch closes with
       no current, opens, and the one-shot keeps it open for the half cycle.
     - high
     - A switch may close only while its conducting partner requests or is
       closed (``go`` in every core), so both switches of a pair close
       together. The review's proposed hold of the opening decision was built
       first and dropped: its loop through the switch gate latched on
       glitches. Re-arming reads the terminal's other comparator rather than
       its switch, because with the partner term a single missed closure
       otherwise stalled the bridge (seen at slow after nine cycles).
     - ``unequal_terminals`` with 10 pF on ``ina`` and 12 pF on ``inb``
       (rows ``unequal_terminals_edges`` and ``unequal_terminals_overshoot``,
       a terminal at most 0.2 V above the rail).
   * - C2
     - At fast, 1.8 V, 70 C with a late clamp at code 0 and one sigma of
       offset, the clamp never opens and the interlock freezes the bridge
       during the forward pass.
     - high
     - A driver exports its comparator's request only while it is armed, so
       the forward partner's request on the terminal step of its own opening
       no longer holds the clamp, and the partner term opens the clamp with
       it. A twin's request still sets ``spent`` of a closed switch, and the
       new switch closes once the twin's gate reads off; no run has reached
       that path since the gated request was added.
     - ``twin_release`` at fast: clamp b at code 0 under a 15 uA source,
       whose reverse drop never reaches its own threshold (rows
       ``late_clamp_not_held`` and ``late_clamp_follows_partner``).
   * - C3
     - Benches that trim at every corner and rail hide an offset drift between
       the trim condition and the use condition.
     - high
     - ``trim_bench.py`` trims once at 27 C with the rail at 1.5 V and keeps
       those codes for the measurement at the corner's temperature and rail.
     - ``rated`` and ``efficiency`` at slow and fast.
   * - C4
     - The typical rail lands inside 1.2 to 1.8 V on the passive bridge alone,
       so the cold-start row passes with no active switching.
     - high
     - ``typical`` prints ``vrect_v`` only when every switch closes and opens
       once a cycle in the last two cycles and the terminal current reaches
       20 uA.
     - ``typical_takeover`` at tt and fast.
   * - R8
     - ``rated`` measured 10 ms after a 1.5 V preset, so its rail was mostly
       the preset, about 30 mV above the rail that the load holds.
     - medium
     - ``rated`` finds the preset at which the rail holds by secant steps on
       the drift a cycle, stops under 0.2 mV a cycle, and measures from
       there.
     - ``rated`` prints ``drift_mv`` beside ``vrect_v`` and its presets;
       ``rail_rated`` and ``efficiency_rated`` at every corner; unit tests of
       the secant and the settling loop.
   * - R9
     - At 3,200 time points a cycle the whole of CI would pass 120 minutes on
       two cores once the offset bench was added.
     - high
     - Driver rebuilt with gate edges of 11 to 41 ns and without state
       loops, and ``trtol`` 2 kept after the reference runs of R10.
     - ``rated`` prints ``points_per_cycle``; the README records the CPU
       minutes and wall time of a clean-clone ``.ci/run``.
   * - R10
     - The switching moved with the integration tolerance, up to 3.4 us at
       an opening and a wrong reopening at ff.
     - high
     - Found to be a race: the armed node, its keeper and the gate formed a
       latch while the switch was on (design notes 1.12 and 1.13). The
       one-shot node is now set only from inputs that do not depend on it,
       and its keepers are limited to one bias unit.
     - ``reference`` at tt, slow and fast, against ``reltol`` and ``chgtol``
       ten times tighter and ``trtol`` 1 (``make reference``, results in
       the design notes, section 2).
   * - R11
     - A threshold read at a switch's opening is wrong once the partner has
       opened first, which halved the apparent trim range.
     - high
     - A reading counts only while the partner is still on, with the other
       type at code 0. Code 0 and any reading taken after the partner opened
       come from a tester ramp on the pins in the same run.
     - ``offset`` over 20 seeds prints which switch opened first for every
       reading; unit tests of the reading rule with the partner opening
       first and second.
   * - R12
     - The drawn core as planned held the whole driver, about 70 logic
       devices, which a short script could not place and route.
     - medium
     - Each core is split into ``*_core`` (comparator, local bias, trim DAC,
       power switch) and ``*_driver`` (logic and gate drive). Only
       ``forward_core`` is drawn.
     - LVS of the drawn ``forward_core`` and ``core_offset`` over 20 seeds on
       the extracted core (``signoff/forward_core.toml``).
   * - R13
     - The model's turn-off delay taken under the production tester's
       0.4 uA/us fall would hold the comparator at 2.5 times the overdrive
       rate of the bridge. At tt the forward threshold read under that
       ramp sits 2.6 mV below the static switching point. At the bridge's
       slope the shift lies between 1.1 mV (a fixed delay) and 2.6 mV (a
       fixed shift), so either guess can miss by most of a 1.9 mV trim step.
     - medium
     - The block runs force the current through zero at the rated source's
       0.157 uA/us, so the delay is read at the slope it has in the bridge.
       The production tester keeps its own ramp.
     - ``model`` at tt: the model's trim picks the transistor codes and its
       efficiency is within 3 points of a transistor run at those codes
       (row ``model_agreement``).
   * - R14
     - The two forward cores, and the two clamps, are one circuit each. At
       a nominal draw a block run of each of the four would only repeat
       itself.
     - low
     - One core of each kind is run, and both cores of the kind take its
       figures. Mismatch is judged by the ``offset`` bench in one-core
       fixtures, not by the model.
     - ``model`` bench, which prints the model's parameters.
   * - R15
     - At ss, 0 C into 48 kohm, about the load that holds 1.2 V once active,
       the passive rail settled at 1.089 V (1.073 V with ``en`` high), below
       the 1.10 V wake level, so ``ready`` never rose.
     - high
     - The wake stack of the bias is L 2.5 um in place of 10 um, which puts
       the wake level at 1.013, 0.975 and 0.905 V at slow, tt and fast,
       below the passive rail, and its hold capacitor is 12 x 12 um. The
       cores and drivers switch from the first whole cycle after ``ready``
       at each of those levels.
     - ``heavy_start`` at slow from 0 V into 48 kohm (rows
       ``heavy_start_takeover`` and ``heavy_start_rail``); ``restart`` at tt
       and slow after a 20 ms source gap (rows ``restart_ready_fell`` and
       ``restart_takeover``); ``wake_level`` at every corner; the
       ``held_rail`` and ``start_load`` studies for the heaviest start-up
       load at each corner.
   * - R16
     - With every trim pin low (code 0) and a 15 uA source at tt, forward a
       and clamp b closed and stayed closed for 9 ms, because the reverse
       drop never reached the late threshold and nothing then releases the
       pair.
     - high
     - Bit 3 of the trim is low-active in both cores and in the drawn
       forward core, so every pin low is mid code 8. Code 0 still locks
       under that source and stays open in ``signoff/pending``.
     - ``unprogrammed_weak`` at every corner (rows
       ``unprogrammed_weak_edges_min`` and ``unprogrammed_weak_edges_max``);
       ``latest_codes_weak`` at tt (row ``latest_codes_weak_release``,
       pending); LVS of ``forward_core`` with the swapped-bus fault.
   * - R17
     - The offset row reads the threshold at the gate edge, which holds the
       static trip point plus the turn-off delay times the slope of the
       sensed drop, and the datasheet called the sum an offset.
     - medium
     - The offset bench reads, for each comparator and seed after trim, the
       turn-off threshold at the rated slope, the static trip point at one
       eighth of it and the delay from the two. The delay is 4.2 us forward
       and 1.6 us clamp, not the 22 us that the block runs had read from
       the comparator output. The model takes the trip point and delay of
       each code apart.
     - ``offset`` over 20 seeds (``static_mv_*``, ``delay_us_*``,
       ``trimmed_mv_*`` and the locked offset rows); ``model`` at tt
       (``trip_threshold_mv`` and ``trip_delay_us`` per code, rows
       ``model_agreement`` and ``model_trim_misses``).
   * - R18
     - ``reverse_pct`` netted backward current against forward current at
       the rail pin, so a leak into the low terminal was hidden. At fast and
       1.8 V the paths held 2.05 % of the forward charge against 0.34 % at
       the pin.
     - high
     - ``reverse_pct`` is the sum of the backward charge of each conduction
       path, read by a 0 V ammeter on every conduction device of a bench
       copy of the netlist. The forward switch is L 0.18 um, whose open
       leakage is under 1 nA, which brought the sum to 1.67 %.
     - ``efficiency`` and ``rated`` print the split
       (``reverse_forward_a_pct`` to ``reverse_bridge_pct``) and the pin
       figure beside ``reverse_pct``; ``tests/test_measure.py`` and
       ``tests/test_conduction_probes.py``.
   * - R19
     - The schematics enter matched devices as multi-finger cards, which the
       kit's models give the corner shift of one wide device. Drawn as
       separate units, the bias woke 10 mV later at slow (1.023 V against
       1.013 V) and the passive bridge leaked 37 % more at fast.
     - medium
     - None in the circuit yet. Every row is judged on the extraction,
       where the wake keeps 14 mV of margin at slow and the reverse charge
       stays under its limit (design note 1.36). At the crossing of ss,
       1.2 V and 0 C with low resistors and capacitors the wake is
       1.044 V, over the project's 1.04 V, and stands in
       ``signoff/pending``.
     - ``bias_startup`` (row ``wake_level``), ``heavy_start`` and
       ``efficiency`` (row ``reverse_charge``) on the extracted bias and
       bridge; ``make crossings`` (``doc/corners.rst``).
   * - R20
     - The input device of each comparator has its source on the terminal,
       outside any guard ring. Before ``ready`` the passive bridge drives a
       terminal a diode drop beyond its rail, which forward-biases that
       source junction (holes into the forward core's n-well, electrons
       into the substrate beside the clamp core).
     - low
     - None. The comparators are held idle until ``ready``, and in active
       mode a terminal passes its rail by Ip x Ron only (about 30 mV). The
       passive bridge's devices, which carry the current, each sit in a
       tap ring and a collector ring of the opposite kind.
     - Not simulated: Magic extracts no substrate coupling. ``coldstart``,
       ``heavy_start`` and ``restart`` show takeover on the extraction.
   * - R21
     - The estimated wire loads of the nets of drawn blocks are dropped, so
       the routes between blocks are in no simulation until the top is
       drawn.
     - low
     - None until the top is drawn. With the estimates put back, ``rated``
       at tt gave 93.0315 % against 93.0309 % and the same rail (1.4452 V),
       in two runs outside CI on the commit "Plant the diode-column typo
       in the shared core drawing in place of the schematic diode slip".
       Without them the unmerged extraction chattered at idle, and
       ``quiescent`` printed a false figure (design note 1.39). It then
       refused a state with negative current. Its count now takes only
       the drawn part of each source (R24), so a state can no longer
       return current, and Magic's unmerged netlist is still to be
       compared with the merged one.
     - The two ``rated`` runs named in the fix; ``quiescent`` on the merged
       extraction.
   * - R22
     - The 2 % reverse-charge row held by 0.25 points at fast, and the
       margin was the passive bridge's leakage: at fast and 1.8 V the sum
       was 1.747 %, 1.503 points of it the bridge, and the crossing of
       ff, 1.8 V and 70 C with high resistors and capacitors gave 1.82 %.
       Each forward device of the bridge leaked about 0.37 uA from the
       rail all through active operation.
     - high
     - Each forward device of the bridge reaches its terminal through a
       series pfet_01v8 of W 40 / L 0.35 um whose gate is ``ready``: on
       with no bias before ``ready``, open after it (design note 1.43).
       In the final CI run the bridge's share is 0.0037 % at fast and
       1.8 V and the sum 0.134 %, and the crossing gives 0.221 %.
     - ``efficiency`` at every corner with the per-path split
       (``reverse_bridge_pct``), the range crossing ``ff_rc_high``
       (``make crossings``), and ``coldstart``, ``heavy_start`` and
       ``restart`` at slow for the start before ``ready``.
   * - R23
     - The start-up margin into the heaviest load was thin. The bridge
       started into 45.0 kohm at slow against the 47.4 kohm that holds
       1.2 V once active, and at the crossing of ss, 1.2 V and 0 C with
       low resistors and capacitors the drawn bias woke at 1.0436 V, over
       the project's 1.04 V.
     - medium
     - The four core bias outputs reach their cores through switches
       opened by ``ready``, and the wake stack is L 1.5 um (design note
       1.42). The bridge starts into 42.62 kohm at slow, and the wake at
       that crossing is 1.0132 V.
     - ``make start-load`` (outside CI), ``heavy_start`` at slow in CI,
       ``bias_startup`` (row ``wake_level``) at every corner and every
       crossing (``make crossings``), and the sleep run of the start-load
       study, in which every switch still closes and opens once a cycle
       down to the sleep level.
   * - R24
     - ``quiescent`` subtracted the current that a clamp comparator's
       input branch pushes into the low terminal, and its 1 Mohm hold kept
       the high terminal 34 mV under the rail, so the forward input branch
       ran starved.
     - medium
     - Each terminal is driven straight from a source, the high one at the
       rail and the low one at ``pgnd``, then swapped, and only the drawn
       part of each source's current counts (``benches/quiescent_post.py``).
       On that count the drivers' first stages drew 693 nA at a mid-rail
       comparator output, and they are now L 8 um (design note 1.41).
       ``rated`` prints beside it the control current averaged over the
       rated cycles, from ammeters on ``vdd`` and on the comparators'
       terminal branches.
     - ``quiescent`` (locked row) at tt, 1.8 V, the stretch row
       ``control_current`` of ``rated`` at tt (1.087 uA and 0.903 uA in the
       final CI run), ``tests/test_quiescent_post.py`` and
       ``tests/test_control_probes.py``.
   * - R25
     - The idle state of Magic's unmerged extraction differs from the
       merged one, and its cause is not established.
     - low
     - Pending. It belongs to the drivers' issue, in which the whole macro
       is compared merged and unmerged.
     - Not run yet.
   * - R26
     - The trim can leave a comparator a whole step early, and the
       mid-code step of the binary DAC spread to nearly twice its size:
       3.54 mV from code 7 to 8 in forward a, seed 19.
     - medium
     - Each trim unit is two devices of W 0.74 / L 4 um in series, which
       cuts the unit's spread and its current (design note 1.44). The
       nominal steps are 1.33 mV (forward) and 0.75 mV (clamp), and over
       200 copies a type the largest step at 4.5 sigma is 2.406 mV and
       1.252 mV. The trim range still covers four sigmas (sigma over the
       half range at most 0.208 in the CI run), with less margin than
       before.
     - ``make trim-steps`` (outside CI, 200 copies of each core type), and
       ``offset``, which prints the step at each trimmed code
       (``step_mv_*``).
