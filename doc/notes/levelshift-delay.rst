Level shifter slower than 1 ns at slow and cold
================================================

What we saw
-----------

With P1 from clkgen (180 fF on P1) and 100 fF on each output, the delay from
P1 to P1H at ss, 1.08 V, 3.0 V, -40 C is 1.10 ns for the rising edge and
1.39 ns for the falling edge. At typical it is 0.61 and 0.90 ns, at fast
0.43 and 0.74 ns.

Cause
-----

The hv nMOS pull-downs see only 1.08 V of gate drive, against about 0.7 V of
threshold at slow and cold, and must first overpower a cross-coupled hv pMOS
that has 3.0 V of gate drive. Each internal node has one fast edge (falling,
by the nMOS) and one slow edge (rising, by the pMOS after the contention),
and each output follows both edges of one node.

What we tried
-------------

In a scratch bench with a 0.5 ns input edge at slow: wider pull-downs (6u to
12u) against pMOS of 0.6u to 1.5u, series hv pMOS gated from IN and INB to
weaken the side being pulled down, an lv buffer to sharpen the gate edge,
and two-stage outputs from each node. The best balanced version reached
1.10 ns rising and 1.02 ns falling, the single-stage one 0.84 ns rising and
1.33 ns falling. We kept the single-stage output (8u/0.45u pull-downs,
0.6u/0.4u pMOS, 3u/1.5u output inverters), because the rising edge of P1H
starts a transfer and the falling edge only has to come before the other
phase rises (1.8 ns to spare at slow).

With the modulator's loads
--------------------------

The shifter's devices are unchanged, but its outputs now carry wire
estimates (70 fF on OUT, 30 fF on OUTB, 10 fF on IN), and the clkgen bench
loads P1H and P2H with everything they drive in the modulator: both samplers,
both CMFBs and the hv sense devices of both dacphase cells. From P1 or P2 at
half swing to P1H or P2H at half swing (clkgen bench, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising
     - Falling
   * - typical
     - 0.70 ns
     - 1.10 ns
   * - slow (ss, 1.08 V, 3.0 V, -40 C)
     - 1.10 ns
     - 1.54 ns
   * - fast
     - 0.57 ns
     - 0.97 ns

The shifter's delay no longer sets when a transfer starts, because the DAC's
late phases now wait for P1H and P2H (design note on the DAC charge ahead of
the signal charge). The falling edge still eats into the gap, which the clkgen
bench holds above zero: the level-shifted phase falls 0.88 ns before the other
phase's lv late phase rises at slow.

Status
------

Open against the 1 ns budget at slow and cold, on both edges. A shifter
without the contention (for example a current-mirror or a pulsed pull-up) is
the next thing to try.
