.. ----------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

============
Design notes
============

1. Failures and fixes
=====================

Each failure below was met in simulation of the schematic. The cause was
found from the waveforms named, and the fix is in the circuit or bench as it
stands.

1.1 Comparators without bias
----------------------------

The first transient showed both forward switches closing with the comparator
output following the terminal. The cores named the bias input ``ibias`` in
their port list and ``nbias`` at the unit diode, so the sinks had no gate
bias. The diode and every unit now hang on the port node.

1.2 Latches flipping inside one simulator step
----------------------------------------------

With the first logic (NAND set-reset latches, a Schmitt trigger after the
comparator, and a hold loop through the switch gate) the whole-rectifier run
mis-switched at every setting of the integration method and tolerances that
was tried, in a different way each time. Probes at 1 to 10 ns resolution
showed the armed latch of one core changing state in a step of 8 to 80 ns in
which none of its inputs moved, while a regenerative node elsewhere (a
Schmitt output, another latch, the hold loop) was flipping. An internal
stack node of the flipped latch reached 3.8 to 11 V in the same step. The
same runs were correct with a 2 to 20 ns maximum step, at about ten times
the CPU time.

The logic was rebuilt so that no transition needs positive feedback to
complete. The one-shot state of each core is a 0.5 pF capacitor (``store``)
that a strong device sets and another resets, held only by a keeper of
L = 16 um. The comparator drives the logic through four plain inverters.
The decks use gear integration with ``chgtol=1e-16`` and ``trtol=1``. On
8 ms runs at the three corners this setting switched every core twice a
cycle; the default ``trtol`` of 7 still mis-switched at tt and ff.

1.3 Hold of the opening decision
--------------------------------

The fix proposed for the early-closing case (hold a closed switch until its
partner has closed) formed a loop from the gate read-back through the
request gate to the driver. It held a switch closed on a glitch and was seen
to drop out by itself. It was replaced by a partner term on closing: a
switch closes only while the other switch of its conducting pair requests or
is closed.

1.4 Reset pulse shorter than the latch
--------------------------------------

With the slower latch, the reset was taken from the comparator falling while
the switch was still closed. The switch opened through the request path
within a few gate delays, so the reset pulse ended before the latch flipped,
and the switch closed again on the tail of the current. The reset is now
taken from the gate read-back: ``on_late`` is ``on`` delayed by about
0.2 us on both edges, the node is reset while ``on_late`` and ``on_n`` are
both high, and ``armed_ok`` blocks a new closure during that window.

1.5 Floating read-back node
---------------------------

After one rewrite the forward core used ``on_n`` without driving it. The
floating gate gave random resets at ff only. The inverter is back, and every
core netlist was checked for nodes that reach only gates.

1.6 Passive rail below the wake level at tt
-------------------------------------------

The first cold start into 60 kohm stopped at 1.02 V, below the 1.08 V wake
level of the bias, so the active bridge never started. The passive bridge
alone reached 1.34 V in a separate run. The idle pull on each comparator
output (on while ``ready`` is low) fought the input device, which drives the
output from a terminal beyond the rail, and drew several uA from the
harvester. The pull is now L = 16 um.

1.7 Trim decision fooled by gate coupling
-----------------------------------------

The first trim run read late at every step and ended at code 15 on every
comparator. The lowest ``vrect`` pin current in each window was about
-56 uA, a spike of under 1 ns as the gate of the other pair's forward switch
fell. The decision now reads the pin current through a 2 us average, as a
tester's current meter would.

1.8 Clamp pass with the forward codes kept
------------------------------------------

The first trim run ended on clamp code 1 at every clamp: every clamp step
read early. The clamp pass ran with the forward comparators at their new
codes, which are early, so no reverse current could flow in either half
cycle whatever the clamp code. The unit test of the procedure on a bench
with known thresholds (``tests/test_trim_bench.py``) fails on that version.
Each pass now holds the other type at code 0.

1.9 Bridge waiting on itself
----------------------------

With a switch re-armed only when the other switch on its terminal closed,
and closing only beside a partner that requests, one missed closure left
every core waiting on another. In ``coldstart`` at slow and in ``typical``
at tt the bridge ran for nine to eleven cycles and then stayed open to the
end of the run, with one clamp disarmed. Re-arming now reads the comparator
request of the other switch on the terminal, which follows the terminal
swing every cycle whether that switch closes or not.

1.10 Passive bridge leakage
---------------------------

pfet_01v8_lvt diodes at L = 0.35 um large enough for 25 uA at 0.45 V leak
about 2.5 uA back from a 1.8 V rail at ff, 70 C. At L = 0.5 um the ratio of
forward current at ss, 0 C to reverse leakage at ff, 70 C is 3.7 times
better. The bridge uses W = 40 um at L = 0.5 um.

1.11 Bias block
---------------

An injector that pulled the PMOS gate line latched on, because the start-up
pull-up was gated by that line and grew with the injected current; it now
feeds the NMOS gate line. ``ready`` was asserted before the reference ran,
because the start-up node defaulted low; its pull-up and series switches are
now lvt and a check node confirms the reference. The start-up stayed half on
at ff on the 10 us ramp, and its L = 0.5 um lvt switches leaked 7.9 nA at ff,
70 C; the pull-down is now lvt at about six times the reference and the
switches are L = 3 um. Cycling ``en`` left ``ready`` high with the reference
off at slow because detector nodes floated; they are now held while ``en``
is low.

1.12 Switching that followed the integration tolerance
------------------------------------------------------

The first-cut driver switched differently at each setting of ``trtol``. At
ff with the default ``trtol`` of 7, forward a closed and opened again 7 us
later, and clamp a then missed several cycles (steady-state runs from a
1.45 V preset, probed at every accepted point). The whole closing fell
into one 2 us step, and in the next 0.8 us step the armed node dropped from
1.45 V to 0.24 V although its reset device was off at both ends of the
step. The node's keeper (L = 16 um, about 1 uA at ff) could flip a 0.5 pF
node inside one step, and the reset path read the gate, which the node
itself controlled. The node, its keeper and the gate formed a latch while
the switch was on, and a large implicit step landed on its other state. At
tt the same loops moved the openings by up to 3.4 us between ``trtol`` 1
and 7.

This was a race in the circuit, not only an integration error. The rebuilt
driver (``forward_driver``, ``clamp_driver``) sets its one-shot node
``spent`` only from inputs that do not depend on it: the comparator, the
twin's request and ``late_n``, a copy of the gate state that falls within
about 50 ns of closing and rises at one bias unit (2.5 nA) once the switch
is open. Both keepers of ``spent`` are limited to one bias unit, so no
keeper can move the node by more than about 12 fC in a 5 us step. With
that driver a setting and its reference (``reltol`` and ``chgtol`` ten
times tighter, ``trtol`` 1) gave the same gate edges within 0.08 us at
``trtol`` 2 and 0.41 us at ``trtol`` 3 at all three corners (section 2).

1.13 Pair opening decided by the integrator
-------------------------------------------

With the new state node but the raw comparator request exported to the
partner, the two switches of a pair sometimes opened 2 to 4 us apart, in a
different order at each tolerance. Once the first switch opened, its
comparator requested again on the terminal step, and that request held
the partner closed until the partner's own comparator decided. The request
that a driver exports is now gated by ``spent``, so the partner opens with
the first switch. This also removes the case C2 of the review at its
source (section 1.16).

1.14 Gate kick through the long driver
--------------------------------------

A final inverter of L = 16 um gave the intended 20 ns gate edges, but its
gate-drain capacitance was larger than the switch gate. The inverter's
input edge kicked the PMOS switch gate 0.6 V above the rail before the
edge began. The gate stage now has short switching devices at its output
and long, always-on limiters at its supplies.

1.15 First half cycle lost after a preset start
-----------------------------------------------

From a preset rail every driver set ``spent`` at once: ``late_n`` started
at 0 V, so the set path conducted as soon as ``ready`` rose. ``late_n`` is
now held high while ``ready`` is low.

1.16 Late clamp held by its partner's request
---------------------------------------------

The review's case C2 (a late clamp held closed into the next half cycle)
needed the forward partner's comparator to request again after its
opening, which the gated request of 1.13 no longer passes on. In the
``twin_release`` bench, with clamp b at code 0 and a 15 uA source at fast,
its reverse drop never reaches its own threshold, and it opens within 10 ns
of forward a in every measured cycle. The twin's request still sets ``spent`` of a
closed switch. No run has reached that path since the gated request was
added.

1.17 Comparator dip at a hard closing
------------------------------------

The first tester ramp drove the terminal 200 mV past the rail before
``ready`` rose. The switch then closed on a 200 mV step, and the comparator
output, a high-impedance node, followed the terminal's fall through the
input device's capacitance and dipped below the first inverter's threshold
0.2 us later. The switch opened and, being one-shot, stayed open for the
ramp. The same step can occur at takeover, when ``ready`` rises while the
passive bridge conducts. ``late_n`` now falls about 1 us after the switch
closes, through 11 bias units, so a dip inside that time opens the switch
without spending it, and the switch closes again when the comparator
recovers. The tester ramp now rises at 20 mV/us, as the rated source does.

1.18 Forward trim step of 2.9 mV
--------------------------------

The first offset runs over 20 seeds left forward b 3.26 mV early after trim
(seed 3), and the core fixture left the drawn forward core 4.13 mV early
(seed 7), against the 3 mV limit. A static sweep of the comparator showed a
step of 2.9 mV a code for the forward comparator and 2.1 mV for the clamp:
the PMOS pair's larger slope factor makes each unit of current worth more
threshold. A sign-only search ends up to one step early, and the
mismatch of the units makes single steps wider than the mean. The forward
sinks were raised from 24 to 40 units (100 nA a branch), which gives
1.9 mV a code and a half range of 14 mV, close to the clamp. The 20-seed run
then ended every forward comparator within 1.5 mV. The array grew from 71
to 103 units and the quiescent current from 0.68 uA to 0.78 uA at 1.8 V.

1.19 Threshold read inside the gate edge
----------------------------------------

The first readings took the terminal-to-rail voltage where the gate had
moved 10 % into its opening edge. In the core fixture the terminal has no
piezo capacitance, so it leaves the switch's drop within that edge, and
the readings came out up to three times the static thresholds. A reading is
now the drop at the last point before the gate begins to move, and a unit
test holds a waveform in which the terminal jumps inside the edge.

1.20 Common-mode drift of the floating terminals
------------------------------------------------

With the forward sinks at 40 units and the clamp sources still at 24, the
reference run at tt closed each pair 3.4 to 4.3 us later than the kept
setting, and the efficiencies differed by 0.23 points. During the swing
both terminals float, and their common mode is held only by small
capacitances. The forward input branch draws its current from the
terminal nearing the rail, and the clamp input branch of the other
terminal pushes its current into that terminal, so the 40 nA difference
pulled the pair down. The low terminal reached its passive diode at
-0.25 V while the high one was still 0.25 V short of the rail, and the
pair closed only once the piezo capacitance had swung that far, a step
that the integrator resolved at different times. The clamp sources are
now 40 units too, and the reference run at tt agrees within 0.011 us and
0.007 points. The quiescent current rose by 0.16 uA.

1.21 Takeover counted across a drifting closing
-----------------------------------------------

The range-crossing run of ``coldstart`` at ``ff_cold_high`` (ff, 1.8 V,
0 C) printed ``takeover = 0`` with one cycle of a single edge on forward b
and clamp a. The gates of that run, read back from its waveform, closed and
opened once in every cycle. The edge count windows ended a quarter period
before the stop, and ``coldstart`` stops when the rail passes 1.75 V, at any
phase of the source. There the window boundary fell 4 us after a closing,
and as the rising rail delayed each closing by about 7 us a cycle, one
closing moved across the boundary. The windows now end at three quarters
of a source period, mid-way through the second half cycle, where no switch
changes state, and the same waveform gives 2 edges in each of its 11
cycles. The ``typical`` bench ends on whole periods, so its windows are
unchanged. The crossings of ``coldstart`` were run again after the fix and
are recorded in the range-crossing study.

1.22 Block-run tester ramp short of the early codes
---------------------------------------------------

The model's block runs first used the production tester ramp on one core,
which forces 20 uA and falls from there. An early code opens at its
threshold over the on-resistance, and at tt code 15 of the forward core
that is about 27 uA, so the switch opened on the tester's rise, chattered
and spent its one-shot. The forced current now starts 10 uA above the
current at which the drop meets the code's static threshold (20 uA at
least) and ends 10 uA below it, and a 2 us request pulse stands in for the
other comparator on the terminal, which re-arms the one-shot as it does in
the bridge.

1.23 Tester rise before the bias was ready
------------------------------------------

At slow, ``ready`` rose only 0.5 us before the production tester's rise at
30 us, and the comparator took about 15 us more to settle, so the forward
turn-on delay read 8.8 us against about 1.2 us. The block runs start the
rise at 60 us. At fast the supply step at the start of a ``uic`` run
stopped two codes with a time step too small in the driver's limiter, and
the supply now ramps in 1 us.

1.24 Turn-off delay taken at the wrong slope
--------------------------------------------

Under the tester's 0.4 uA/us fall the forward threshold at tt read 2.6 mV
below the comparator's static switching point, and the model, which adds
the delay times the source's own slope, would have placed it between 1.1
and 2.6 mV off. The block runs now force the current through zero at the
rated source's 0.157 uA/us, so the delay is read where the model uses it
(review row R13). The model's trim then picks code 8 on all four
comparators, as the transistor trim does.

1.25 Threshold read at the last closed sample
---------------------------------------------

The offset and core trim benches read a threshold at the last sample with
the gate at least 99 % closed. In the block runs this reading gave +0.67 mV
at tt, code 8, where a straight-line fit of the sensed voltage over the
ramp, read at the gate's half-way point, gave +0.01 mV. The block runs use
the line fit. The two benches still use the last-sample rule, their rows
are met with about 1.3 mV of margin, and the difference is listed in
``signoff/pending`` until its cause is found.

1.26 Passive rail below the wake level at a heavy load
------------------------------------------------------

A cold start at ss, 0 C into 48 kohm, near the heaviest load that holds
1.2 V once active, settled at 1.089 V with ``en`` low and 1.073 V with
``en`` high. The wake level was 1.10 V, so ``ready`` never rose. With the
rail held at 0.98 V the passive bridge delivered 23.47 uA with ``en`` low
and 22.81 uA with ``en`` high. Of the difference, 0.59 uA is the supply
current of the bias and cores, and each forward comparator also draws
about 0.16 uA from its terminal through the idle pull of its driver. The
wake detector's four pfet_01v8 are now L = 2.5 um in place of 10 um,
which places the wake at 1.013, 0.975 and 0.905 V at slow, tt and fast,
with 90 to 110 mV of hysteresis. A wider stack woke later, because the
wider devices fall in a model bin with a higher threshold. The shorter
stack let ``x`` rise ahead of XDN after a fast supply ramp that stops
below the wake level, and ``ready`` pulsed for 9 us, so XCX is now
12 x 12 um. The bridge delivers 25.39 uA into 1.2 V at slow, which a
47.3 kohm load draws. The bleed before ``ready`` was left as it is,
because cutting the core bias or the idle pull until ``ready`` would
leave the comparators unsettled at takeover or the logic floating with
``en`` low.

1.27 Unprogrammed part locked by a weak source
----------------------------------------------

With every trim pin low the cores ran at code 0, about 14 mV late. Under a
15 uA source at tt the drop across a closed forward switch stays under
10 mV after the current zero, so neither comparator of the conducting pair
opened and neither one-shot was spent. The terminals then sat at the
rails, where no request can release the pair, and forward a and clamp b
stayed closed for 9 ms while the rail fell (review row R16). Bit 3 is now
low-active in both cores and in the drawn forward core, so a part with
every pin low runs at mid code 8, and code numbers keep their meaning in
every bench. With every pin low the same source gives two gate edges a
cycle at tt, slow and fast. Code 0 itself still locks under that source
and is listed as open.

1.28 Rail leakage hidden by the pin current
-------------------------------------------

The reverse charge was the backward part of the ``vrect`` pin current,
which nets a leak into the low terminal against the forward current of
the other terminal (review row R18). With an ammeter on every conduction
device, ``efficiency`` at fast and 1.8 V found about 0.37 uA in each
bridge diode and 0.11 uA in each open forward switch, 2.05 % of the
forward charge against 0.34 % at the pin. The forward switch was L 0.15 um,
whose bin leaks about 120 times more than L 0.18 um at equal
on-resistance. It is now W 8 um at L 0.18 um, with the same on-resistance
at fast (452 ohm) and under 1 nA of leakage, and the sum fell to 1.67 %, of
which 1.44 % is the passive bridge. The on-resistance at slow rose by
about 6 %, which cost 0.29 points of efficiency at tt and 1.2 V.

1.29 Threshold read in the drivers' supply dip
----------------------------------------------

The open item on the last-sample reading (section 1.25) was traced in the
core fixture. Just before the gate moves, the driver draws current from
``vdd``, which the fixture joins to ``vrect`` and held through 100 ohm.
The rail dipped by up to 0.76 mV in the last microsecond while the
terminal did not follow, and the last sample took part of that dip,
depending on where the time step fell. With the rail held through 1 ohm
the two readings agreed within 0.001 mV. The fixture now carries the
board's 470 nF on its rail and reads every threshold by a straight line
fitted over 20 us of the ramp, at the gate's half-way point. Over 480
readings of 20 seeds the last-sample and line-fit readings agree within
0.054 mV.

1.30 Clamp ramps placed on the forward trim step
------------------------------------------------

In the first 20-seed run of the one-core fixtures, seed 2 stopped when
clamp b at code 15 did not open inside its ramp. The ramps were placed
for 2.1 mV a code, but the clamp moves about 1.4 mV a code at the rated
slope (half range 9.9 to 10.8 mV). Each core type now has its own step,
and a reading missing from its ramp is taken once more on a wide ramp.

1.31 Slow ramp that never closed the switch
-------------------------------------------

The code 0 slow ramp of the block runs started below zero current, so the
switch never closed and no trip point was read. Every slow ramp now first
closes the switch onto at least 8 uA of forward current.

1.32 Turn-off delay taken from the comparator output
----------------------------------------------------

The block runs took the static threshold where the comparator output
crosses mid-supply with the switch held open, and from it a forward
turn-off delay of 22 us and a clamp delay of -14 us (review row R17). A
negative delay showed that the mid-supply crossing of the output is not
where the switch opens. The trip point is now read at
the gate edge on a ramp at one eighth of the rated slope, and the delay
as the difference from the reading at the rated slope over the drop's
slope. This gives about 4.2 us for the forward comparator and 1.6 us for
the clamp, constant over slopes from 1/16 of the rated one to the rated
one, so the delay adds about 0.4 mV and 0.1 mV to the turn-off threshold.

1.33 Static trip point missed at slow
------------------------------------

The block runs of ``model_curves`` at slow stopped with a switch that
opened 19.6 us into its slow ramp, short of the 20 us that the line fit
needs. The slow ramp starts 0.8 mV before the trip point expected from the
reading at the rated slope and the nominal delay at tt, and at slow the
trip point lay closer than that. A trip point missed in this way is now
read once more on a ramp that starts 2.4 mV before it, and the three
corners of ``model_curves`` then ran to their end points.

1.34 Poly contacts too close to P diffusion
-------------------------------------------

The first drawing of the clamp core had 20 Magic errors, and that of the
bias several, where a gate contact sat 0.20 to 0.215 um from P diffusion. The
forward core's contact positions are legal beside N diffusion, but a
contact beside P diffusion must keep 0.235 um (licon.9 with psdm.5a).
The contacts now keep 0.235 um. Both cores are drawn from one set of
parts with the offsets that hold for either polarity, which moved the
forward core's contacts by 25 to 60 nm at the same area, and the bias's
PMOS islands are on a 1.9 um pitch in place of 1.8 um.

1.35 Bias dummies and merged vias
---------------------------------

The bias's island helper placed an mcon in every contact row of a dummy,
while only the tied row had metal 1 over it (met1.4). A PMOS drain drop
and an NMOS gate drop on the ``vgn`` track also landed 100 nm apart, so
their vias merged into one (via.1a_b). Every contact row now has its metal
1 pad, and the wider island pitch of note 1.34 moved the two drops apart.

1.36 Finger cards against drawn units at the corners
----------------------------------------------------

On the extraction the bias woke at 1.023 V at slow, against 1.013 V on the
schematic, and its reference current moved from 59.8 to 64.0 nA at slow
and from 82.7 to 77.7 nA at fast, with no change at tt. The kit's models
take each corner's threshold shift from the width of the instance, so a
card of W 8.4 um in seven fingers and seven drawn units of W 1.2 um get
different shifts. A copy of the schematic with every multi-finger device
split into unit instances gave the extraction's figures (63.99 nA at slow,
77.69 nA at fast, wake within 0.1 mV). The passive bridge shows the same
effect. Held at 1.8 V at ff and 70 C with its terminal at 0 V, one side
leaks 0.286 uA as the schematic's card of W 40 um in eight fingers and
0.391 uA as the drawn bridge or as eight W 5 um instances, so the bridge's
share of the reverse charge rose with the drawing. The drawn units are
the true devices and no circuit was changed. The wake row keeps 14 mV of
margin at slow, and the figures of the datasheet come from the
extraction. At the range crossing of ss, 1.2 V and 0 C with low
resistors and capacitors the drawn bias wakes at 1.044 V against 1.031 V
as schematic, over the 1.04 V of the wake row, which stays open in
``signoff/pending`` until the wake stack is shortened.

1.37 Planted slips moved into the drawings
------------------------------------------

The two planted faults of the bias and the clamp core patched the
schematics. Once both blocks are simulated from their extraction, such a
patch reaches only the reference of LVS, and the rows that the faults
were written for would still be met. The start-up slip now wires the
injector's gate to ``vgn`` in ``layout/bias.py``, and the diode slip types
one diode column of the shared current array as a reference column. Each
fault rebuilds the drawing that it patches. Both sit in the block
configurations, because the rectifier simulates the merged netlist of
note 1.38, which ``signoff extract`` writes only for a layout that matches
its schematic. The start-up slip fails ``bias_startup`` at slow on the
extraction (``started = 0``), and the diode slip fails LVS of the clamp
core. On Magic's extraction of both patched cores the diode slip also
raised the quiescent current to 1.87 uA at 1.8 V and tt.

1.38 Cost of the extracted units
--------------------------------

With the clamp cores, the bias and the passive bridge drawn, one run of
every sign-off configuration took 255 CPU-minutes, against 103 in the
last CI run before them, on a machine that also ran the crossing study.
``rated`` at tt took 672 s against about 270 s. Magic writes every drawn
unit as an instance of its own (131 in a forward core, 130 in a clamp
core, 74 in the bias and 32 in the bridge), and in a run of
``quiescent`` a Newton step cost 4.4 ms against 2.2 ms before. Without
the extracted capacitors it cost 3.0 ms, so the units are the larger
share. The rectifier now simulates each extraction with its exactly
parallel units merged by ``layout/merge_units.py``. A group of N units
becomes one instance with m = N and mult = N, and the kit's models divide
the mismatch draw by the square root of l w mult. Over 40 seeds, eight
separate W 0.5 um units and one such instance gave the same mean current
and a spread of 3.09 % against 3.14 %, where m = 8 alone gave 7.99 %. W
stays the unit's, so each unit keeps the corner shift of note 1.36. The
device counts fall to 28, 28, 48 and 4. The configurations of the blocks
alone still simulate Magic's netlist as it is.

1.39 Idle chatter without wire loads
------------------------------------

Once the estimated loads of the drawn blocks' nets were dropped, 1 ms of
``quiescent`` at fast on the unmerged extraction took 27,972 Newton
iterations at 926 time points, against 2,650 at 196 points with the
estimates, and any one group of them restored the count. At tt the same
bench returned 2.5 uA into the supplies in its second state and printed
the first state's 0.325 uA as the larger of the two. The bench now
prints no figure when a state draws a negative current, and on the
merged extraction it gives 0.875 uA at tt in 8 s of CPU.

1.40 Block runs ahead of the drawn bias
---------------------------------------

``model_curves`` stopped at slow because ``ready`` was low at the start of
the first static ramp, and then because no switch of the trip fixture
opened. The block runs waited 60 us after a supply step before the static
ramp and the tester's rise, and the half-bridge fixtures of the trip
readings, the offset bench and the core trim lifted the terminal at 40 us.
At slow the drawn bias asserts ``ready`` 86 us after the step, against
42 us as schematic (a direct ngspice run of the bias alone at ss, 1.2 V
and 0 C). All three now wait 150 us.

1.41 Drivers drawing current at a mid-rail comparator output
-------------------------------------------------------------

``quiescent`` now drives each terminal straight from a source, the high
one at the rail and the low one at ``pgnd``, and counts only the drawn
part of the current of every source (review R24). Its first run at tt and
1.8 V gave 1.7735 uA, over the 1.5 uA limit: 1,633.1 nA from ``vdd``,
2.69 nA from the rail and 136.76 nA from the high terminal. A copy of the
run with an ammeter on the ``vdd`` of each block showed 431 nA in the
forward driver of the high terminal and 262 nA in the clamp driver of the
low one. With its terminal exactly at its rail, each of those comparators
sits at its threshold, and its output rested mid-rail (0.745 V and
0.583 V). The first stages on ``out``, at L 1 um, then drew their crowbar
current and closed both switches, which carried no current.

A first fix limited the turn-on side of each first stage to eight mirror
units (20 nA). It gave 1.109 uA and 93.025 % in ``rated`` at tt, but at
fast and 1.8 V ``efficiency`` fell from 92.05 % to 67.31 %. A direct run
of that bench with the gates saved showed the forward switch closing
5.7 us after its terminal passed the rail by 50 mV (7.6 us before) and
opening 0.3 us later for the rest of the half cycle, so the passive bridge
carried the current with its terminal 0.31 V over the rail. The limited
stage was too slow to request again after the dip of the comparator on
the terminal step of the closing. The limiter was removed. Every gate on ``out`` is now
L 8 um at the same width, which leaves the logic's timing as it was and
cuts the crowbar current about eightfold. ``quiescent`` gives 1.193 uA
(L 4 um gave 1.3017 uA), ``rated`` at tt 93.045 %, and ``efficiency``
92.236 % at fast and 1.8 V and 90.581 % at slow and 1.2 V, with two gate
edges a cycle in each. These are ``signoff sim`` runs of single benches on
the merged extraction of the drawn blocks and the drivers as schematic,
before the bias, bridge and trim changes of notes 1.42 to 1.44 were
merged. With them the CI run gives 1.087 uA. In that run the turn-off
delay at the rated slope is 6.69 us (forward) and 6.55 us (clamp), means
over 20 seeds, against 4.05 and 3.36 us before these stages and the trim
units of note 1.44 changed. Which of the two lengthened it was not run
apart, and the trim takes the delay up.

1.42 Bias drain before ``ready``
--------------------------------

The heaviest load into which the bridge started at slow was 45.0 kohm,
against the 47.4 kohm that holds 1.2 V once active (review R23). With the
rail held at 0.95 V at slow before ``ready``, the bridge delivered
22.98 uA into the rail while ``vdd`` drew 0.571 uA, most of it the four
core bias outputs feeding comparators that cannot act before ``ready``.
Each output mirror now reaches its core through a series switch opened by
``ready`` (``readyb`` for the PMOS outputs), on the drain side so that
closing it puts no charge on the mirror gates. The first switch on the
PMOS outputs, a pfet_01v8 of W 0.42 / L 0.5 um, cut the output current by
1.3 % at slow, because its source needs about its threshold above the
core's diode node. It is a pfet_01v8_lvt of W 0.42 / L 0.45 um, which
gives 18.617 nA at slow against 18.633 nA without a switch. The wake
stack is L 1.5 um in place of 2.5 um. Shorter stacks gave little (0.990 V
and 0.987 V at slow for L 1.25 and 1.0 um, the last on a bin edge). The
drawn bias now wakes at 0.9957, 0.9429 and 0.8510 V at slow, tt and fast
and at 1.0132 V at the crossing of ss, 1.2 V and 0 C with low resistors
and capacitors, and the bridge starts into 42.62 kohm at slow, 11 % heavier than the
47.4 kohm that holds 1.2 V (``signoff sim benches/studies.toml start_load
--corner slow``, on the bias branch and again with the gated bridge of
note 1.43 and the drivers of note 1.41 merged, both 42.62 kohm with
42.04 kohm failing). The bisection's step is 1.4 %, so the figure lies
within 1 % of the 43 kohm goal.

1.43 Passive bridge leaking through active operation
----------------------------------------------------

At fast and 1.8 V the reverse charge summed over the conduction paths was
1.747 %, of which 1.503 points was the passive bridge (review R22). Its
forward devices keep gate and source on the rail, and each leaked about
0.37 uA into a terminal held low at ff and 70 C for as long as the part
ran. Each forward device now reaches its terminal through a series
pfet_01v8 whose gate is ``ready``. Before ``ready`` the gate is at 0 V and
the terminal, a diode drop over the rail, is its drive. Once ``ready`` is
high the switch is off and the stack leaks 2.65 pA against 286 nA for the
diode alone (DC run at ff, 70 C, rail 1.8 V, terminal 0 V). The first
switch, W 40 / L 0.5 um, slowed the bridge's own start at slow from
32.736 ms to 33.478 ms to 1.3 V, because the switch has little drive while
the rail is under about 0.5 V. At L 0.35 um it takes 32.888 ms, and the
drawn bridge passes ``bridge``, ``coldstart``, ``heavy_start`` and
``restart`` at slow. An lvt switch was set aside after a DC run (50 nA for
the stack at L 0.5 um, about 0.26 % of forward charge). ``efficiency`` at
fast and 1.8 V gives a sum of 0.2566 % with the bridge at 0.0037 %, and the
crossing of ff, 1.8 V and 70 C with high resistors and capacitors 0.3597 %
(``signoff sim`` runs on the bridge's branch, drawn blocks extracted).

1.44 Mid-code trim step
-----------------------

The trim keeps the latest code that reads early, so a trimmed threshold
lies within one step above zero, and the largest step bounds the offset
row (review R26). In the 20 seeds of ``offset`` the forward step from code
7 to 8 reached 3.54 mV. With units of W 0.5 / L 4 um the step from bit 3
to bits 2 to 0 set 15 units against each other. Each trim unit is now two
devices of W 0.74 / L 4 um in series, about three times the gate area of a
branch unit, which carries 0.70 of a branch unit's current in the forward
core and 0.54 in the clamp core. The nominal steps fall from 1.9 to
1.33 mV and from 1.4 to 0.75 mV. A unary upper half was set aside before
drawing. It needs about 100 steering switches, and with today's units
(6.6 % spread a unit, 10 schematic copies) it still reached about 2.5 mV.
Wider pfet pairs in the clamp lowered its step instead of raising it
(0.69 mV at W 1.0 um against 0.75 mV at W 0.74 um), because their current
per width falls as the width grows. The smaller steps narrow the trim
range: the sigma over the half range rose to 0.226 (forward a) and 0.218
(clamp b), against 0.25 for four sigmas, so the range margin is now thin.
The first trim-step study drew no mismatch, because the sign-off draws it
only for a row with samples, and a run of 100 copies of each core needed
8.7 GB and outlasted its hour, so the study is ten runs of 20 copies.

1.45 Latest codes released under the weak source
------------------------------------------------

With every comparator at code 0 and a 15 uA source into a rail held at
1.4 V at tt, forward a and clamp b used to stay closed through every cycle,
because the reverse drop (15 uA through about 650 ohm, under 10 mV) never
reached the late threshold of code 0 (about 14 mV). With the trim steps of
note 1.44, code 0 lies eight steps of 1.33 mV late, about 10.6 mV, and the
first CI run on the new cores gave two gate edges a cycle for every switch
(``latest_codes_weak`` at tt, rows ``latest_codes_weak_release`` met). The
pair now releases late, so each of the four switches carries 29 % of the
forward charge back (116 % summed over the paths, 58 % at the rail pin),
which no row bounds. The release rests on the step
size and not on a mechanism of the driver, so it stays a case for the
drivers' issue.

2. Simulation cost
==================

The first cut took about 3,200 time points a steady-state cycle at tt with
``chgtol=1e-16`` and ``trtol=1``. The rebuilt driver (sections 1.12 to
1.15) did not by itself lower the count at a fixed setting, because most
points came from the slow approach of each comparator to its decision. It
removed the loops that made the switching depend on the tolerance, and so
allowed a looser setting. The decks keep ngspice's ``reltol`` and
``chgtol`` with gear integration and ``trtol=1.75``.

The table below gives the ``reference`` bench (``make reference``), which
runs 1.3 cycles from a preset rail at mid codes twice in one session, once
with the kept setting and once with ``reltol`` and ``chgtol`` ten times
tighter and ``trtol`` 1. The figures come from the schematic with both
forward cores extracted. The points are counted in the last whole cycle of
that short run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest gate edge shift
     - Efficiency difference
     - Reverse charge difference
     - Points a cycle, kept / reference
   * - tt
     - 0.016 us
     - 0.006 points
     - 0.000 points
     - 989 / 3,483
   * - slow
     - 0.015 us
     - 0.007 points
     - 0.000 points
     - 967 / 3,329
   * - fast
     - 0.010 us
     - 0.015 points
     - 0.000 points
     - 1,031 / 3,879

``trtol=2`` gave 813 points a cycle in ``rated`` at tt, but the first
opening at fast moved by 1.69 us, because one 6 us step covered the
comparator's final approach. ``trtol=1.5`` agreed within 0.05 us at every
corner but took 1,010 points in ``rated`` at tt. With ``trtol=1.75``
``rated`` takes 997 points in its settled cycle at tt.

On this machine a time point of the whole rectifier costs about 13 ms of
CPU on an idle core, so the 997 points of a settled cycle take about 13 s.
Points are not the whole price. A maximum step of 10 us in place of 5 us
took a 1.3-cycle run at tt from 989 to 795 points a cycle and moved its
efficiency by 0.02 points, but it cost as much CPU, because the longer
steps took more Newton iterations each, so the maximum step stays at 5 us.
The runs also slow each other down. One 1.3-cycle run at tt took 15.5 s of
CPU alone, 19.5 to 19.8 s on average with three to five run at once, and
22.9 s with eight. The clean-clone CI with eight jobs took 173
CPU-minutes, of which the 20-seed ``offset`` bench took 93. ``.ci/run``
therefore runs the sign-off with four jobs, and the same CI then took 130
CPU-minutes in 36 minutes.

The reference run (``make reference``, one corner a run) was repeated
after the changes of sections 1.26 to 1.33, on the commit "Name the commit
of the crossing run and state that the reference run was not repeated".
The largest gate edge shift was 0.009 us at tt, 0.036 us at slow and
0.008 us at fast, and the efficiencies differed by 0.007, 0.008 and
0.013 points, at 1,044, 942 and 1,080 points a cycle against 3,874, 3,203
and 3,920 for the reference. Its reverse-charge difference (at most
0.0001 points) is still taken from the rail pin, not from the sum over the
conduction paths.

The offset bench now reads its 20 seeds in one-core fixtures, four to a
run, in 20 CPU-minutes against 68 on the whole rectifier. With the
start-up and weak-source rows added, a clean-clone CI with four jobs took
122 CPU-minutes but 36 minutes of wall time, because the sign-off runs the
rows in their order and the 8-minute ``heavy_start`` run started last.
That run shared the machine with a run outside CI for its first
11 minutes, so its CPU time reads high.
With those rows moved to the front of the project rows, five jobs and the
drawn core's configuration beside the rectifier, the same benches took
106 CPU-minutes in 22 minutes. The per-run cost with five runs at once is
within 2 % of that with four (the runs above).

With the clamp cores, the bias and the passive bridge drawn and Magic's
netlists simulated as they are, one run of every configuration took 255
CPU-minutes (note 1.38). With the parallel units merged, the final
clean-clone CI took 81 CPU-minutes in 16 minutes. The reference run has
not been repeated on the drawn blocks.

The series-pair trim units of note 1.44 each keep a private middle net,
so they do not merge, and each merged core grew from 28 to 54 devices.
The clean-clone CI then took 114.7 CPU-minutes in 23.6 minutes, over the
110 CPU-minutes of the budget. Against the run before, ``offset`` took
21.3 minutes of run time (15.5), ``efficiency`` 20.1 (12.8), ``typical``
19.3 (13.0) and ``rated`` 17.1 (9.7), at the same points a cycle. A merge
of the parallel chains in the simulation netlist (32 devices a core) was
refused by the sign-off, which checks that the merged netlist is an
extraction of the cell's schematic by its device and net counts. The next
fix is a middle band shared by the units of each bit, in the schematic and
the drawing, so that the units merge as parallel devices. The item stands
in ``signoff/pending``.

3. Runs of the first cut
========================

After the fixes of 1.8 and 1.9 these runs of the first cut's schematic passed, each
started with ``signoff sim signoff/rectifier.toml BENCH --corner C``:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Result
   * - ``coldstart``
     - slow
     - passive rail 1.300 V at the stop, takeover over 10 cycles with two
       gate edges each, terminal peak 1.82 V
   * - ``rated``
     - tt
     - efficiency 94.21 %, rail 1.484 V, reverse charge 0.002 %, codes 8 on
       all four comparators
   * - ``rated``
     - fast
     - efficiency 92.67 %, rail 1.479 V, reverse charge 0.12 %
   * - ``efficiency`` at 1.8 V
     - fast
     - efficiency 92.47 %, reverse charge 0.215 %, two gate edges a cycle
   * - ``efficiency`` at 1.2 V
     - slow
     - efficiency 91.74 %, reverse charge 0 %, two gate edges a cycle
