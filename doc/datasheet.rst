.. ----------------------------------------------------------------------------
.. datasheet.rst    Synchronous piezo rectifier, datasheet
.. ----------------------------------------------------------------------------

=========================================
Synchronous piezo rectifier, SKY130 1.8 V
=========================================

1. Description
==============

The rectifier is a full-wave active-diode bridge for a thin-film PZT
harvester feeding a self-powered vibration sensor. It turns the current of
a 50 uA, 500 Hz source with 2 nF and 1 Mohm into a DC rail of 1.2 to 1.8 V
across 0 to 70 C, on the 1.8 V devices of the SKY130 PDK. Two PMOS forward
switches and two NMOS ground clamps are each closed and opened by their own
continuous-time common-gate comparator, which senses the drop across its
switch. Each comparator has a 4-bit binary current trim, set at production
test through pins. A passive bridge of low-threshold devices carries the
rail from 0 V until a beta-multiplier bias wakes the comparators. Once
``ready`` is asserted, a series switch cuts each forward device of the
bridge off the terminal, so the bridge no longer leaks from the rail.

At the rated source into 60 kohm the rail settles at 1.445 V and the bridge
converts 93.0 % of the power into its terminals, with the forward cores,
the clamp cores, the bias and the passive bridge simulated from their drawn
and extracted layout and the four drivers from their schematic. The bridge starts from 0 V into every load that holds the
rail at 1.2 V or more once it is active.

2. Block diagram
================

Each core holds the comparator, its local bias, the trim DAC and the power
switch. Each driver holds the inverter chain, the one-shot, the interlock
with the switch of the same type on the other terminal, and the gate
driver.

::

            ina ──┬─ forward_core a* (comparator, trim DAC, PMOS) ── vrect
   piezo          │    └─ forward_driver a (one-shot, interlock, gate drive)
  Ip, Cp, Rp      ├─ clamp_core a*   (comparator, trim DAC, NMOS) ─── pgnd
                  │    └─ clamp_driver a
            inb ──┼─ forward_core b*, forward_driver b ──────────── vrect
                  ├─ clamp_core b*, clamp_driver b ──────────────── pgnd
                  └─ coldstart_bridge* (4 diode-connected LVT devices, forward pair cut by ready)

   vrect ── 20 pF MIM ── 470 nF + 1 ohm (board) ── load
   bias* (beta multiplier, start-up, ready) ── en, vdd, vss

   * drawn (section 9) and simulated from its extraction

A closed switch stays closed until its comparator sees the current fall
through its trimmed threshold, and it then stays open until the comparator
of the other switch on its terminal has requested. The same-type switch on
the other terminal holds it open while it is closed, so the piezo is never
shorted through two clamps or two forward switches, whatever the codes.

3. Pins
=======

The top cell ``rectifier`` has the pins below. The trim pins are static.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - ``ina``, ``inb``
     - analog
     - piezo terminals, clamped to ``pgnd`` and ``vrect``
   * - ``vrect``
     - power out
     - rectified rail, 1.2 to 1.8 V
   * - ``vdd``
     - power in
     - control supply, joined to ``vrect`` at the next level
   * - ``pgnd``
     - ground
     - power ground of the clamps and the passive bridge
   * - ``vss``
     - ground
     - ground of the bias, comparators and drivers
   * - ``en``
     - digital in
     - high enables active mode once the bias is ready, low leaves the passive bridge alone with the bias off
   * - ``trim_forward_a[3:0]``, ``trim_forward_b[3:0]``, ``trim_clamp_a[3:0]``, ``trim_clamp_b[3:0]``
     - digital in
     - comparator trim codes, 0 for the latest turn-off and 15 for the earliest; bit 3 is low-active, so a part with every pin low runs at mid code 8

4. Electrical characteristics
=============================

The table below holds every row of the specification and the project's
start-up and weak-source rows. Unless a row names another run, the
transistor figures come from the final clean-clone CI run
(``signoff run`` of ``signoff/rectifier.toml`` and of the four block
configurations) of the commit named in the README. The corners are tt (tt, 1.5 V, 27 C), slow (ss, 1.2 V, 0 C, high
resistors and capacitors) and fast (ff, 1.8 V, 70 C, low resistors and
capacitors). In the extracted column the forward cores, the clamp cores,
the bias and the passive bridge are simulated from their drawn layout and
the drivers from their schematic. The model
column is from the ``model`` bench at tt (section 7), in the same run.

.. list-table::
   :header-rows: 1
   :widths: 28 26 14 16 10 12

   * - Parameter
     - Conditions
     - Limit
     - Extracted
     - Model
     - Run
   * - Efficiency, rated point
     - rated source into 60 kohm, after trim, tt
     - at least 70 % (stretch 80 %)
     - 93.24 %
     - 93.55 %
     - ``rated``, ``model``
   * - Rail, rated point
     - as above, rail settled, every corner
     - 1.2 to 1.8 V
     - 1.447 to 1.450 V
     - 1.458 V (tt)
     - ``rated``, ``model``
   * - Rail after cold start
     - from 0 V into 60 kohm, 100 ms, tt
     - 1.2 to 1.8 V
     - 1.427 V
     -
     - ``typical``
   * - Efficiency, held rail
     - rail held at 1.2 V and 1.8 V, every corner, after trim at 27 C
     - at least 55 %
     - 90.71 % worst (slow, 1.2 V)
     -
     - ``efficiency``
   * - Reverse charge
     - as above, sum over the conduction paths, share of the forward charge a cycle
     - at most 2 %
     - 0.134 % worst (fast, 1.8 V)
     - 0 % (tt, rated)
     - ``efficiency``, ``model``
   * - Gate edges a cycle
     - every switch, corner and held rail
     - exactly 2
     - 2
     -
     - ``efficiency``
   * - Trimmed offset
     - turn-off threshold of every comparator, 20 seeds, tt
     - at most 3 mV
     - 0.746 mV worst (forward b, seed 2)
     -
     - ``offset``
   * - Trimmed offset, drawn forward core
     - extracted core in a half-bridge fixture, 20 seeds, tt
     - at most 3 mV
     - 0.957 mV worst (seed 19)
     -
     - ``core_trim``
   * - Trimmed offset, drawn clamp core
     - as above
     - at most 3 mV
     - 0.524 mV worst (seed 12)
     -
     - ``core_trim``
   * - Offset sigma before trim
     - forward a, forward b, clamp a, clamp b, code 8, 20 seeds, tt
     - reported
     - 2.01, 2.10, 0.93, 0.85 mV
     -
     - ``offset``
   * - Sigma over the trim half range
     - as above
     - at most 0.25
     - 0.202, 0.208, 0.167, 0.150
     -
     - ``offset``
   * - Quiescent current
     - bias, comparators and drivers at idle, 1.8 V, tt, each terminal held straight at the rail or ``pgnd``, every drawn current counted
     - at most 1.5 uA
     - 1.087 uA
     -
     - ``quiescent``
   * - Control current
     - averaged over the rated cycles after trim, from ``vdd`` and the terminals, tt
     - reported
     - 0.903 uA (0.801 from ``vdd``, 0.102 from the terminals)
     - 1.131 uW (control loss)
     - ``rated``, ``model``
   * - Passive rail
     - from 0 V into 120 kohm, ``en`` low, slow
     - at least 1.2 V
     - 1.300 V at the stop
     -
     - ``coldstart``
   * - Takeover
     - from 0 V into 120 kohm, ``en`` high, slow
     - every switch once a cycle
     - met, 10 cycles
     -
     - ``coldstart``
   * - Start into the heaviest load
     - from 0 V into 48 kohm, slow
     - rail passes 1.2 V, every switch once a cycle
     - ``ready`` at 0.985 V (42.0 ms), rail 1.212 V, 28 cycles
     -
     - ``heavy_start``
   * - Restart after a 20 ms source gap
     - rated source into 60 kohm, tt and slow
     - ``ready`` falls and rises, every switch once a cycle
     - met, lowest rail 0.697 V (tt), 0.699 V (slow)
     -
     - ``restart``
   * - Wake level
     - 20 ms supply ramp, every corner
     - at most 1.04 V
     - 0.996 V (slow), 0.943 V (tt), 0.851 V (fast)
     -
     - ``bias_startup``
   * - Unprogrammed part, weak source
     - every trim pin low, 15 uA, rail held at 1.4 V, every corner
     - every switch once a cycle
     - met
     -
     - ``unprogrammed_weak``
   * - Latest code, weak source
     - every comparator at code 0, 15 uA, rail held at 1.4 V, tt
     - every switch once a cycle
     - met, 29 % of the forward charge back in each switch
     -
     - ``latest_codes_weak``
   * - Bias start-up
     - supply ramps of 20 ms and 10 us, every corner
     - starts
     - starts
     -
     - ``bias_startup``
   * - Bias loop gain margin
     - every corner
     - above 0 dB
     - 7.08 dB worst (fast)
     -
     - ``bias_loop``
   * - Model against transistors
     - efficiency at the rated point, tt
     - at most 3 pp
     -
     - 0.31 pp
     - ``model``
   * - Trim misses of the model
     - codes the model picks and the transistors reject, tt
     - none (stretch)
     -
     - none
     - ``model``

The reverse charge is the sum of the backward charge of each conduction
path (each forward switch, each clamp and the passive bridge), read by an
ammeter on every conduction device in a copy of the netlist that the bench
writes. A late pair's tail passes through both switches of the pair and is
counted in each, so the sum is conservative. The split of the worst case
is given below, from the same run, beside the figure read at the rail
pin, which nets the leaks against the forward current of the other
terminal.

.. list-table::
   :header-rows: 1

   * - Path (``efficiency``, fast, 1.8 V)
     - Backward charge
   * - Forward switch a, b
     - 0.033 %, 0.033 %
   * - Clamp a, b
     - 0.032 %, 0.032 %
   * - Passive bridge
     - 0.0037 %
   * - Sum (``reverse_pct``)
     - 0.134 %
   * - Rail pin, netted (``reverse_pin_pct``)
     - 0.065 %

The passive bridge's forward devices reach the terminals through switches
that ``ready`` opens, so once active the bridge leaks 2.65 pA a side at ff
and 70 C against 286 nA without them (design note 1.43). Before that cut
the bridge alone took 1.503 % at fast and 1.8 V. With the rated source the
sum is 0.0067 % at fast, and with a 15 uA source into a rail held at 1.4 V
it is 0.034 % at fast (``unprogrammed_weak``).

The turn-off threshold that the offset row judges is the static trip point
plus the turn-off delay times the slope of the sensed drop. The table
below gives the three after trim over the 20 seeds at tt, early side
positive, with the current falling at the rated 0.157 uA/us, as mean and
range over both comparators of a type (``offset``, same run).

.. list-table::
   :header-rows: 1

   * - After trim, 20 seeds, tt
     - Forward
     - Clamp
   * - Static trip point
     - +0.53 mV (-0.14 to +1.28)
     - +0.32 mV (-0.07 to +0.69)
   * - Turn-off delay
     - 6.69 us (5.97 to 7.67)
     - 6.55 us (5.94 to 7.25)
   * - Turn-off threshold
     - -0.10 mV (-0.75 to +0.64)
     - -0.17 mV (-0.52 to +0.22)

The delays rose from 4.05 us (forward) and 3.36 us (clamp) with the new
trim units and the drivers' first stages at L 8 um (design notes 1.41 and
1.44), and the trim takes them up with the static trip point. The
drawn blocks and their own rows are given in section 9.

5. Operating limits
===================

The limits below hold for every use of the IP.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Rail ``vrect`` in active mode
     - 1.2 to 1.8 V
   * - Rail with ``en`` low
     - at most 1.45 V, because the terminals then swing a diode drop above the rail and every device must stay under 1.95 V
   * - Temperature
     - 0 to 70 C
   * - Source
     - rated 50 uA peak at 500 Hz, 2 nF, 1 Mohm
   * - Load for a start from 0 V
     - at least 42.62 kohm (slow), 38.73 kohm (tt), 33.32 kohm (fast)

The bridge starts from 0 V only while the passive rail into the load passes
the wake level of the bias. Before ``ready`` the core bias outputs are held
off, so the bias and cores draw little from the rail while it charges. The
heaviest load into which the bridge starts was found at each corner by the
``start_load`` study (``make start-load``, ``signoff sim
benches/studies.toml start_load --corner C`` on the circuits of the CI run
named in the README, drawn blocks extracted, drivers as schematic). Each
step of its bisection starts 30 mV under the wake level and counts as a
start when ``ready`` rises within 30 ms and stays high. The load that holds
1.2 V once the bridge is active is 47.4 kohm at slow (25.34 uA into a rail
held at 1.2 V, ``held_rail`` study), so the heaviest start at slow is 11 %
heavier and every load of the rail range starts at every corner. The wake
and sleep levels on ``vdd`` are given below, from ``bias_startup`` (20 ms
supply ramp, drawn bias, in the rectifier's CI run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake level
     - Sleep level
     - Heaviest start-up load
     - Lightest load that fails
   * - slow
     - 0.996 V
     - 0.907 V
     - 42.62 kohm
     - 42.04 kohm
   * - tt
     - 0.943 V
     - 0.846 V
     - 38.73 kohm
     - 38.20 kohm
   * - fast
     - 0.851 V
     - 0.748 V
     - 33.32 kohm
     - 32.87 kohm

The same study holds the rail 50 mV over the wake level and takes it down
at 10 mV/ms. Every switch closes and opens once a cycle until ``ready``
falls at the sleep level. At the range crossing of ss, 1.2 V and 0 C with
low resistors and capacitors the drawn bias wakes at 1.013 V
(``doc/corners.rst``). Below the sleep level the drivers hold every switch
open, and the bridge takes over again once the passive path has lifted
the rail past the wake level (``restart``, section 4).

The IP has no protection of its own against a rail above 1.8 V. That is
left to the regulator that follows, and the load must keep the rail at or
below 1.8 V.

6. Trim
=======

Each code is found at production test, at 27 C and a rail of 1.5 V, from
the sign of the reverse current on ``vrect``. The forward comparators are
trimmed first with both clamps at code 0, and the clamps then with both
forward codes at 0, so that the switch under trim is always the first of
its pair to open. Each pass is four steps of successive approximation on
the 2 us average of the ``vrect`` current, where a dip below -1 uA reads
late. The kept code is one above the highest code that read late. At
nominal devices the procedure picks code 8 on all four comparators.

Each trim unit is two devices of W 0.74 / L 4 um in series, steered
between the comparator's input and reference branches. The units carry
0.70 of a branch unit's current in the forward core and 0.54 in the clamp
core, so the nominal step is 1.33 mV (forward) and 0.75 mV (clamp). A kept
code lies within one step above zero, so the largest step bounds the
trimmed offset. The largest step is the one from code 7 to 8, where bit 3
is weighed against bits 2 to 0. The trim-step study below (``make
trim-steps``, outside CI) reads every step of many mismatched copies of
each core in one-core runs, and ``offset`` prints the step at each
comparator's kept code (``step_mv_*``).

The study ran ten samples of 20 copies of each core at tt, 200 copies a
type, on the merged extraction of the cores (``signoff sim
benches/studies.toml trim_steps --corner tt -j 4``, then ``python3
benches/trim_steps.py --summary`` over the ten logs, on the commit of the
crossing run named in the README). The steps of one kind of carry are
alike, and the table below gives one of each.

.. list-table::
   :header-rows: 1

   * - Step (200 copies, tt)
     - Forward mean, sigma
     - Forward at 4.5 sigma
     - Clamp mean, sigma
     - Clamp at 4.5 sigma
   * - 0 to 1 (bit 0)
     - 1.349 mV, 0.060 mV
     - 1.620 mV
     - 0.753 mV, 0.033 mV
     - 0.901 mV
   * - 1 to 2 (bit 1 against bit 0)
     - 1.335 mV, 0.096 mV
     - 1.768 mV
     - 0.745 mV, 0.055 mV
     - 0.993 mV
   * - 3 to 4 (bit 2 against bits 1 and 0)
     - 1.322 mV, 0.153 mV
     - 2.009 mV
     - 0.743 mV, 0.087 mV
     - 1.135 mV
   * - 7 to 8 (bit 3 against bits 2 to 0), the largest
     - 1.325 mV, 0.240 mV
     - 2.406 mV
     - 0.726 mV, 0.117 mV
     - 1.252 mV

The largest step at 4.5 sigma is 2.406 mV (forward) against the 2.5 mV
goal, and 1.252 mV (clamp). Before the series-pair units the forward step
from 7 to 8 reached 3.54 mV in 20 seeds.

Bit 3 of each trim word is low-active, so the pins of an unprogrammed part
(every pin low) set mid code 8. Pins 1000 set code 0 and pins 0111 code 15.
A late code releases a pair late under a weak source. With every
comparator at code 0 (about 10.6 mV late) and a 15 uA source into a rail
held at 1.4 V, each switch still closes and opens once a cycle, but each
carries 29 % of its forward charge back (``latest_codes_weak``, tt). The
trim procedure never leaves a comparator late, and an unprogrammed part at
code 8 runs under that source at every corner (``unprogrammed_weak``).

7. Loss model
=============

The model in ``model/rectifier_model.py`` predicts efficiency and reverse
charge from the switch on-resistance, each comparator's threshold at every
code and its delays, and the control current, all taken by the ``model``
bench from block runs at the same corner (``benches/block_runs.py``). A
half cycle carries 2 Ip/w, of which 2 Cp Vrect swings the piezo and the
piezo resistance takes its share. Conduction loss is the on-resistance of
the conducting pair times the mean square of the terminal current, control
loss is the rail times the quiescent current, and a turn-on late by the
delay costs half of Cp times the square of the overshoot. Each code has its
static trip point and its turn-off delay apart. The pair's first switch to
open sets the current at the opening, its static trip point over its
on-resistance less the fall of the current during its turn-off delay, and
that current gives the early tail or the late reverse charge. The model has
no term for the leakage of the passive bridge, which the transistor runs
count as reverse charge at fast (section 8).

The model runs the same two-pass trim on its own sign of the reverse
current, and a transistor run of the whole rectifier at the model's codes
checks it. At tt the model and the transistors agree within the figures
below (``model`` bench in the CI run).

.. list-table::
   :header-rows: 1

   * - Figure (tt, rated source, 60 kohm)
     - Model
     - Transistors
   * - Efficiency
     - 93.55 %
     - 93.24 %
   * - Rail
     - 1.458 V
     - 1.448 V
   * - Reverse charge
     - 0.0001 %
     - 0.0005 %
   * - Codes (forward a, b, clamp a, b)
     - 8, 8, 9, 9
     - 8, 8, 9, 9

The model's losses at the rated point at tt are listed below. Reverse
conduction and the early tail cost charge, not power in the bridge, so they
show in the rail rather than in a loss.

.. list-table::
   :header-rows: 1

   * - Loss (tt, rated point)
     - Model
   * - Switch conduction
     - 1.31 uW
   * - Control current
     - 1.13 uW
   * - Turn-on overshoot
     - 0.0011 uW
   * - Load
     - 35.4 uW

The block runs give the parameters below at tt (``model_curves`` bench at
tt, outside CI, on commit "Read a static trip point once more with a longer
lead when the switch opens too early for a reading", forward core
extracted). The thresholds at code 8 are the sensed voltage at the
opening, with the early side positive. The static trip point is read at
the gate edge on a ramp at one eighth of the rated slope, and the turn-off
delay is the difference from the threshold at the rated slope divided by
the slope of the sensed drop.

.. list-table::
   :header-rows: 1

   * - Parameter (tt)
     - Forward
     - Clamp
   * - On-resistance at a 1.5 V rail, 30 uA
     - 644 ohm
     - 500 ohm
   * - Threshold at code 8, current falling at 0.157 uA/us
     - +0.61 mV
     - -0.08 mV
   * - Static trip point at code 8
     - +0.99 mV
     - +0.04 mV
   * - Turn-off delay at code 8, current falling at 0.157 uA/us
     - 4.1 us
     - 1.6 us
   * - Turn-on delay, terminal rising at 20 mV/us
     - 1.1 us
     - 0.7 us
   * - Quiescent current of the whole control at 1.5 V and 1.8 V
     - 0.815 uA, 0.875 uA
     -

8. Typical curves
=================

The curves and the table of this section were made on the commit that the
README names for them, before the trim units, the passive bridge, the bias
and the drivers' first stages changed, and have not been remade. The
figures of section 4 come from the later CI run.

The cold start into 60 kohm at tt is shown below (``make plots``). The
active bridge takes over once the passive bridge has lifted the rail past
the wake level of the bias, and from then on every switch closes and opens
once a cycle.

.. image:: typical_coldstart.png

Efficiency against the held rail and against the source amplitude at the
rated load, at the three corners, is given below. The lines are model
figures and the points are transistor runs at the model's codes, with the
drawn blocks extracted, at each end of the sweep (``make model``).

.. image:: efficiency_rail.png

.. image:: efficiency_source.png

The table below sets the model beside the transistor end points of the
curves (bench ``model_curves`` at each corner, outside CI, on the commit
named in the README, drawn blocks extracted and drivers as schematic). The
model holds within 0.6 points at tt and slow. At fast it reads 1.0 to 2.0
points high. There the transistors count 1.0 to 1.5 % of reverse charge at
the model's codes (code 9 on every comparator), most of it leakage of the
passive bridge from the rail into the low terminal, for which the model
has no term. At fast and 42 uA the transistor rail settles at 1.195 V,
just under the range, where the model's rail is 1.218 V.

.. list-table::
   :header-rows: 1

   * - Point
     - tt model
     - tt transistors
     - slow model
     - slow transistors
     - fast model
     - fast transistors
   * - Rail held at 1.2 V
     - 91.22 %
     - 91.16 %
     - 90.48 %
     - 90.56 %
     - 91.75 %
     - 90.73 %
   * - Rail held at 1.8 V
     - 94.22 %
     - 93.69 %
     - 94.31 %
     - 93.85 %
     - 94.10 %
     - 92.12 %
   * - 42 uA into 60 kohm
     - 91.64 %
     - 91.24 %
     - 91.17 %
     - 90.84 %
     - 91.96 %
     - 90.36 %
   * - 60 uA into 60 kohm
     - 94.51 %
     - 94.10 %
     - 94.53 %
     - 94.16 %
     - 94.45 %
     - 92.96 %
   * - 50 uA into 60 kohm (rated)
     - 93.42 %
     - 93.03 %
     - 93.34 %
     - 92.98 %
     - 93.46 %
     - 91.96 %

The threshold of each comparator kind against its code, from the block runs
at tt, is shown below. The static trip point is read where the switch
opens under a ramp at one eighth of the rated slope, and the other curve
where it opens under a current that falls at the rated source's
0.157 uA/us. The gap between them is the turn-off delay times the slope of
the sensed drop.

.. image:: threshold_code.png

The offset of each comparator over 20 mismatch seeds at tt, before trim at
code 8 and after trim, is shown below (``make offset-run``).

.. image:: offset_trim.png

9. Layout
=========

The forward core, the clamp core, the bias and the passive bridge are each
drawn by a gdstk script in ``layout/`` (``make layout``), in which every
device and wire is placed by hand. The two drivers and the top are not
drawn yet. Each drawn block is clean in Magic DRC and in the kit's KLayout
deck, matches its schematic in netgen LVS, and is signed off on its own by
its configuration in ``signoff/``. The table below gives the figures of
the CI run named in section 4.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Own row on the extraction
   * - ``forward_core``
     - 58.0 x 23.0 um
     - 1331 um2
     - trimmed threshold 0.957 mV worst (seed 19), at most 3 mV
   * - ``clamp_core``
     - 57.7 x 21.7 um
     - 1251 um2
     - trimmed threshold 0.524 mV worst (seed 12), at most 3 mV
   * - ``bias``
     - 138.6 x 49.0 um
     - 6792 um2
     - starts at every corner on ramps of 20 ms and 10 us
   * - ``coldstart_bridge``
     - 29.3 x 34.9 um
     - 1023 um2
     - passive rail 1.300 V at the stop (32.9 ms) into 120 kohm at slow with ``ready`` low, at least 1.2 V

The two cores are drawn from one set of parts (``layout/core_parts.py``)
with the device polarity as a parameter. The common-gate pair is a
common-centroid quad with dummies. The 88 current units of W 0.5 um and
L 4 um (local diode 8, branch currents 2 x 40) and the 15 trim units, each
two devices of W 0.74 um and L 4 um in series, form one array with dummy
columns at both ends and every branch spread over it. The
steering pair of bit 3 has its outer contacts swapped against the other
bits, which makes that bit low-active. The forward core's PMOS switch
(W 8 um, L 0.18 um, two fingers) sits in an n-tap ring on ``vrect`` and a
p-tap ring, and the clamp core's NMOS switch (W 1.9 um, L 0.15 um) in a
p-tap ring on ``vss`` and an n-well ring on ``vdd``. ``pgnd`` taps no
substrate in the clamp core.

In the bias the 21 PMOS mirror units of W 1.2 um and L 10 um lie in one row
with a dummy at each end, XM3 and XM4 placed so that both centroids fall on
the middle unit, and the 12 NMOS units likewise. The six resistor segments
of W 0.35 um and L 120 um run side by side with a dummy segment at each
end. The start-up branch, the ready detector, the logic and the three MIM
capacitors lie apart from the matched devices.

In the passive bridge each of the four devices sits in its own tap ring,
and each forward device shares its ring with its series switch, whose gate
takes ``ready`` from a metal3 bus across both columns,
the PMOS in an n-tap ring on ``vrect`` with a p-tap ring on ``pgnd``
outside it, and the NMOS in a p-tap ring on ``pgnd`` with an n-well ring on
``vrect`` outside it, so that a terminal driven a diode drop beyond a rail
injects into a collector ring and not into the neighbouring blocks. The
rings are at least 2 um apart and at least 2 um from the cell's edges.

.. image:: forward_core_layout.png

.. image:: clamp_core_layout.png

.. image:: bias_layout.png

.. image:: coldstart_bridge_layout.png

10. Noise
=========

Transient runs in ngspice are noiseless, so the comparator noise below is
an estimate from ``.noise`` at the static threshold of code 8, at tt, from
the block runs of the ``model`` bench. The decision noise is the output
noise from 1 Hz to 10 MHz referred back by the comparator's gain at 1 Hz,
which limits it to the comparator's own bandwidth. The input-referred
density integrated over the same band is also given, and is dominated by
noise beyond the comparator's bandwidth.

.. list-table::
   :header-rows: 1

   * - Estimate (``.noise``)
     - Corner
     - Forward
     - Clamp
   * - Decision noise, rms
     - tt
     - 39 uV
     - 39 uV
   * - Decision noise, rms
     - slow, fast
     - 42 uV, 42 uV
     - 57 uV, 65 uV
   * - Input-referred density at 1 kHz
     - tt
     - 266 nV/rtHz
     - 306 nV/rtHz
   * - Input-referred noise, 1 Hz to 10 MHz
     - tt
     - 454 uV
     - 353 uV

The decision noise at tt in the CI run named in section 4 is 39 uV for
both types, about 3 % of the 1.33 mV forward trim step and 5 % of the
0.75 mV clamp step, so it does not move a trim decision. The slow and fast
estimates above come from ``make model`` on the commit named in the
README for the curves, before the trim units changed.
