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

2. Simulation cost
==================

The architecture estimated 0.5 to 1 s of CPU for each ms of the whole
rectifier. Measured with the settings of 1.2, an 8 ms run takes 100 to 110 s
(13 s per ms) at tt and ss and about 90 s at ff, on one thread. About 80 %
of the time steps are under 100 ns, spent on the logic edges. The trim
procedure therefore uses steps of 1.3 cycles, reading both half cycles in
the first cycle after a restart, rather than two cycles.

3. Runs after the fixes
=======================

After the fixes of 1.8 and 1.9 these runs of the schematic passed, each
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
