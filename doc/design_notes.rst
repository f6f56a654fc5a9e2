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
tester's current meter would. The same run then ended at forward codes 8 and
clamp codes 1 at tt.

1.8 Passive bridge leakage
--------------------------

pfet_01v8_lvt diodes at L = 0.35 um large enough for 25 uA at 0.45 V leak
about 2.5 uA back from a 1.8 V rail at ff, 70 C. At L = 0.5 um the ratio of
forward current at ss, 0 C to reverse leakage at ff, 70 C is 3.7 times
better. The bridge uses W = 40 um at L = 0.5 um.

1.9 Bias block
--------------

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

2. Simulation cost
==================

The architecture estimated 0.5 to 1 s of CPU for each ms of the whole
rectifier. Measured with the settings of 1.2, an 8 ms run takes 100 to 110 s
(13 s per ms) at tt and ss and about 90 s at ff, on one thread. About 80 %
of the time steps are under 100 ns, spent on the logic edges. The trim
procedure therefore uses steps of 1.3 cycles, reading both half cycles in
the first cycle after a restart, rather than two cycles.

3. Open problems
================

3.1 Takeover lost at slow
-------------------------

In ``coldstart`` at slow the active bridge takes over at 30 ms (rail near
1.1 V) and runs correctly for nine cycles, then every switch stays open from
48 ms (rail near 1.62 V) to the stop at 1.75 V. At 47 ms a clamp was reset
while conducting and requesting, with no reset input asserted in the probes
taken. A preset run at ss, 0 C, 1.65 V into 120 kohm switched correctly for
four cycles. The cause is not found; ``coldstart_takeover`` stays pending.
