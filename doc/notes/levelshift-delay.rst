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

First attempt: sizing the cross-coupled pair
--------------------------------------------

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

Second attempt: pull-ups that open
----------------------------------

The cell was redrawn so that no pull-down ever fights a strong pull-up. Each
internal node is raised by two hv pMOS in series: the cross-coupled device,
whose gate is the other node, and a cut-off device, whose gate is the output
on the node's own side. OUT follows X and OUTB follows XB two inverters later,
so a strong pull-up stays on until its node has risen and then opens. When the
input next changes, the hv nMOS pull-down meets only a 0.3u/2u keeper. At
slow, with the node at half of VDDH, the pull-down sinks 0.46 mA and the
keeper gives 14 uA (operating point of the two devices alone).

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - MPI, MNI (lv)
     - 4u, 2u
     - INB for MN2
   * - MN1, MN2 (gates IN, INB)
     - 16u/0.45u, four fingers
     - pull XB or X down from 1.08 V of gate drive; the fingers halve the
       drain capacitance
   * - MP1, MP2 (gates X, XB)
     - 6u/0.4u
     - raise XB or X as soon as the other node falls
   * - MC1, MC2 (gates OUTB, OUT)
     - 6u/0.4u
     - open the pull-up once its node is high
   * - MK1, MK2 (gates X, XB)
     - 0.3u/2u
     - hold the high node
   * - MPY, MNY and MPYB, MNYB
     - 3u, 3u
     - Y from X and YB from XB, the same load on both nodes
   * - MPO, MNO
     - 20u, 10u
     - OUT from Y, about 200 fF of switch gates and wire
   * - MPOB, MNOB
     - 8u, 4u
     - OUTB from YB

When IN rises, MN1 pulls XB down, MP2 and MC2 raise X, Y falls and OUT rises.
When IN falls, INB rises, MN2 pulls X down, Y rises and OUT falls. The rising
edge passes the weak 1.08 V stage and three stages driven at VDDH, the falling
edge the lv inverter, the weak stage and two stages at VDDH.
In either static state every path from VDDH to VSS holds one device off, so
the cell draws only leakage. Only MPI and MNI are lv devices, and their gates
see IN alone.

We got there in steps, each in a scratch copy of the clkgen deck at slow with
the cell's subcircuit replaced (rising and falling delay):

.. list-table::
   :header-rows: 1

   * - Version
     - Rising
     - Falling
   * - cut-off pull-ups, 6u pull-downs, one 8u/4u inverter from XB to OUT,
       cut-off gates from two small inverters on OUT and OUTB
     - 0.98 ns
     - 1.16 ns
   * - the same with 10u pull-downs, 4u pull-ups and a 10u/5u output inverter
     - 0.92 ns
     - 1.06 ns
   * - OUT from X through two inverters, 8u pull-downs
     - 1.09 ns
     - 0.92 ns
   * - 16u pull-downs in four fingers, 6u pull-ups, 4u/2u input inverter
     - 0.89 ns
     - 0.71 ns
   * - Y inverters 3u/3u in place of 4u/2u, 16u/8u output driver
     - 0.85 ns
     - 0.81 ns
   * - 20u/10u output driver, the cell as drawn
     - 0.85 ns
     - 0.79 ns

While OUT came from XB, the fall still waited for X to fall and then for XB
to rise, and XB carried the big output inverter, which slowed its own fast
edge. Taking OUT from X puts one stage less on the falling path and moves the
heavy gate load off the core. An lv buffer ahead of MN1, to sharpen the gate
edge, cost 0.1 to 0.2 ns in a deck of the cell alone (48 um of hv switch gates
on OUT, 0.4 ns input ramp), and was dropped.

Result
------

From P1 or P2 at half swing to P1H or P2H at half swing, with the other rows
of the same runs (clkgen bench, signoff sim, schematic cells with integrator
1's array extracted). The worst of the two
transfers is given, and the figures of the first cell, from the same bench
before it printed the delay row, follow in brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising
     - Falling
     - Gap
     - Select margin
     - Charge skew
   * - typical
     - 0.605 ns (0.696)
     - 0.567 ns (1.102)
     - 1.49 ns (0.96)
     - 1.55 ns (1.58)
     - 0.082 to 0.343 ns (-0.044 to 0.218)
   * - slow
     - 0.851 ns (1.098)
     - 0.794 ns (1.543)
     - 1.61 ns (0.87)
     - 1.49 ns (1.73)
     - 0.128 to 0.576 ns (0.017 to 0.466)
   * - fast
     - 0.513 ns (0.566)
     - 0.492 ns (0.973)
     - 1.60 ns (1.12)
     - 1.61 ns (1.59)
     - 0.058 to 0.233 ns (-0.084 to 0.092)

The delay is now a row of the clkgen bench (levelshift_delay, at most 1 ns).
The gap grows by the falling edge that was saved, and the select margin
shrinks by what the rising edge gained, to 1.49 ns at slow.

The charge skew grows by 0.11 to 0.14 ns at every corner and now misses at
fast as well. The dacphase cells sense P1H with an 8u hv nMOS that conducts
well below half swing, so P1D follows the lower part of the P1H edge. The new
edge is much steeper there (10 % to 50 % of VDDH in 0.08 ns at typical, against
0.35 ns for the first cell, scratch copies of the clkgen deck), which takes
away the head start that the slow edge gave P1D, and the DAC gates now arrive later
against P1H's half swing. The shifter's ports and timing are what the dacphase
cells have to match, so this stays with the charge_skew item.

VDDH power over one clock period, every hv gate of the modulator and the three
shifters of the clkgen bench, is 216 uW at typical (123 uW with the first
cell), 173 uW at slow and 267 uW at fast. The architecture's power budget
gives the level shifters and hv gates 0.5 mW at typical. The cell alone, at
its operating point in each input state, draws at most 10 pA at slow, 0.15 nA
at typical and 25 to 58 nA at fast from VDDH and VDD together.

P1H, P2H and P1HB stay between -0.06 V and VDDH + 0.08 V at every corner
(scratch copies of the clkgen deck), the coupling of their loads through the
drivers. No node of the cell is driven beyond its rails. The first cell
overshot VDDH by 0.11 V at slow in the same deck.

int1_settle gives 9.7 ns at -40 C and 13.6 ns at 125 C at typical, 13.4 and
19.0 ns at slow and 8.4 and 12.1 ns at fast (schematic with the extracted
array, signoff sim), against 20 ns. The first cell gave 9.6 and 13.5, 13.4 and
18.9, and 8.3 and 12.1 ns in the clean-clone CI run.

The planted fault now draws MN2 1.6u wide instead of 16u. In a patched copy of
the project at slow the clkgen bench reads a gap of -0.206 ns and a falling
delay of 2.61 ns, so late_phase_gap catches it.

Status
------

Met at every corner (clkgen bench, schematic). With the new cell int1_start
stopped at a clock edge at typical, and it now runs with the breakpoint-free
clock (design note on the clock-edge stop). It then reads 2.53, 2.33 and
4.44 mV at typical, slow and fast against 20 mV. The quantizer bench reads
the worst effective threshold within 3.83, 3.80 and 5.01 mV against 10 mV,
where the first cell gave 5.10 mV at typical in the same bench (signoff sim,
schematic). mod_dc and testmode were not run again with the new cell, so the
power row, which should rise by about 0.09 mW from the VDDH figures above, and
the conversion itself are still to be checked.
