Kickback sets the loop's thresholds
===================================

Each of the four input gates of a comparator now sits behind its own rppd
resistor of 13 kohm (0.5 x 25.2 um) with a 200 fF cap_cmim (11.5 x 11.5 um)
from the gate to VSS. The signal pair (VP, VN from OUT2P, OUT2N) and the
threshold pair (TP, TN from the ladder taps) get exactly the same network.
With the gate capacitance the time constant is about 3.5 ns, which is long
against the decision (0.3 to 0.6 ns) and short against the 20 ns in which
OTA2 settles before the strobe. The input devices are unchanged (16u/0.5u).
With the network in place comp_offset gives a sigma of 3.97, 3.87 and 4.58 mV
at typical, slow and fast over 30 samples (signoff sim, schematic), against
3.99, 3.84 and 4.55 mV for the first cell. The network draws no supply
current.

What we saw
-----------

The threshold of comparator 5 (0.25 V) depended on what drives its signal
pair. Scratch runs of the first cell at typical, without mismatch, with the
real ladder on TP and TN and different sources on VP and VN:

.. list-table::
   :header-rows: 1

   * - Source on VP and VN
     - Offset
   * - ideal, with TP and TN also through ideal followers
     - -9.3 mV
   * - 1 kohm, 600 fF to ground
     - -10.8 mV
   * - 7.5 kohm, 600 fF (same as a ladder tap, used by comp_offset)
     - -8.1 mV
   * - 1 kohm, 100 fF
     - +75 mV
   * - 7.2 kohm, 50 fF
     - beyond +100 mV

In the whole modulator the six comparators pulled OTA2's outputs down within
0.3 ns of the strobe, and the loop's thresholds came out about 1.8 times too
large. The quantizer bench shows the same thing on its own. It runs
integrator 2 (OTA2, CMFB, sampler and DAC with the code held at zero) with the
bias cell, clkgen and the level shifters, drives the ladder and all six
comparators, and lets OUT2 climb in 5 mV steps through each design threshold.
With the first cell at typical (scratch copy of the bench) OUT2's common mode
fell by 252 mV and VMID by 61 mV at each strobe, and the thresholds were:

.. list-table::
   :header-rows: 1

   * - Design
     - -250
     - -150
     - -50
     - +50
     - +150
     - +250 mV
   * - First cell, typical
     - below -287
     - below -287
     - -114
     - +83
     - above +285
     - above +285 mV

Cause
-----

While the strobe is low the tail node T floats up towards the inputs. When
the tail switch turns on, T falls to ground in about 100 ps and every input
device takes channel charge from its gate. The charge grows with the gate
voltage, so a kicked pair loses part of its difference as well as its common
mode. Each OUT2 node carries six input gates and only the OTA's output
capacitance, while a tap carries two gates on 600 fF, so OUT2's difference
shrank far more than the taps' during the decision, and the loop needed a
larger OUT2 to trip each comparator.

What we tried
-------------

Earlier, the four input gates were isolated with lv transmission gates and a
hold capacitor each. The threshold no longer depended on the source, but at
slow an lv transmission gate measures 59 to 183 kohm at 0.5 to 0.55 V, so the
hold nodes followed a step in about 100 ns and kept a memory of earlier
decisions. Sampling with hv switches would need a phase that falls before the
strobe, and the level-shifted phases fall 0.7 to 1.4 ns after it.

A separate resistor and capacitor on every gate needs no clock. We chose the
values with the quantizer bench, which at the time swept from the lowest
threshold upwards (scratch copies of the bench for the first two rows,
signoff sim for the rest, schematic). Runs before that had OUT2's common mode
up to 100 mV off VMID because CMC started from a guess, so only runs with CMC
started at VBN are listed (see the note "OUT2 common mode at the start of a
run").

.. list-table::
   :header-rows: 1

   * - Network on each gate
     - Corner
     - Worst threshold error
     - OUT2 common-mode kick
   * - none (first cell)
     - typical
     - beyond 35 mV (thresholds outside the sweep)
     - 252 mV
   * - 20 kohm, 96 fF
     - typical
     - 7.5 mV
     - 68 mV
   * - 20 kohm, 96 fF
     - slow
     - 12.4 mV (comparator 5 at +237.6 mV)
     - 33 mV
   * - 13 kohm, 200 fF
     - slow
     - 8.7 mV (comparator 5 at +241.3 mV)
     - 29 mV
   * - 13 kohm, 200 fF
     - fast
     - 9.4 mV (comparator 0 at -259.4 mV)
     - 80 mV

With 96 fF the local kick took the gates' common mode from 0.60 V down to
about 0.47 V during the decision, into weak inversion, where the outer
thresholds drift inwards and react strongly to any common-mode difference
between OUT2 and the taps. Doubling the capacitor roughly halves that kick, and
the shorter resistor keeps the time constant.

Fix
---

The kick now lands on each gate's own 200 fF, alike on all four inputs of a
comparator. At a trip point the signal and threshold gates sit at the same
voltages, so their kicks are equal and cancel, and the 13 kohm keeps most of
the charge off OUT2 and the taps until the decision is made. The OUT2
common-mode kick fell from 252 mV to 29 to 80 mV.

Quantizer bench with the final cell (signoff sim, schematic, 51 half-periods,
the outer thresholds taken last):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst error
     - Thresholds (mV)
     - OUT2 common-mode kick
     - Decision
   * - typical
     - 5.0 mV
     - -246.3, -149.1, -52.3, +50.0, +147.7, +245.0
     - 51 mV
     - 0.40 ns
   * - slow
     - 9.6 mV
     - -241.0, -144.1, -52.5, +49.9, +147.9, +240.4
     - 29 mV
     - 0.60 ns
   * - fast
     - 5.3 mV
     - -244.7, -148.4, -52.1, +49.4, +150.5, +246.7
     - 80 mV
     - 0.33 ns

The decision column runs from the strobe at half VDD to the first latch side
at half VDD, without the unit select. A threshold is known to within half a
step (2.5 mV). The outer thresholds still move inwards by 2 to 4 %, most at
slow, so the margin to the 10 mV row is thin there. A larger capacitor on each
gate would shrink the local kick further, at the cost of area and of load on
OTA2.

Whole-loop check
----------------

We ran mod_dc with the final cell in a scratch copy of the deck that also
saved OUT2P, OUT2N, VMID, the strobe and the six codes, for 96 half-periods,
once at slow with 0.8 FS and once at fast with -0.7 FS (schematic, one
thread, 12.7 and 14.4 minutes). For every strobe we took OUT2's difference
0.1 ns before the strobe and the code 4 ns after it. A threshold lies between
the highest OUT2 read as 0 and the lowest read as 1. The loop only visits the
thresholds near its input, so each run checks two of them.

.. list-table::
   :header-rows: 1

   * - Run
     - Threshold
     - Loop, last 30 strobes
     - Quantizer bench, same corner
   * - slow, 0.8 FS
     - +150 mV
     - between +129.0 and +142.1 mV
     - +147.9 mV
   * - slow, 0.8 FS
     - +250 mV
     - between +228.6 and +241.1 mV
     - +240.4 mV
   * - fast, -0.7 FS
     - -150 mV
     - between -149.6 and -141.0 mV
     - -148.4 mV
   * - fast, -0.7 FS
     - -250 mV
     - between -241.9 and -239.2 mV
     - -244.7 mV

No decision contradicts another in either run, where the first cell smeared
the top decision at slow between +0.24 and +0.40 V. The OUT2 common-mode kick
in the loop was at most 30 mV at slow and 79 mV at fast, where the first cell
pulled it from 0.63 V down to 0.42 V (slow) and 0.37 V (fast).

At fast the loop's thresholds lie within about 5 mV of the bench's, which is
the bench's step plus the loop's spacing between samples. At slow the +150 mV
threshold sits at least 5.8 mV inside the bench's value, so the loop's error
there is at least 7.9 mV. mod_dc starts CMC at 0.36 V, and at slow OUT2's
common mode was still 5 to 9 mV above VMID during the last 30 strobes (175 mV
at the first), which by itself moves the outer thresholds inwards by several
millivolts. The loop check therefore supports the bench at fast and leaves
the slow corner's 10 mV margin unproven until mod_dc starts from a settled
common mode.

The mean codes converted within 0.297 %FS (slow, 0.8 FS) and 0.019 %FS (fast,
-0.7 FS), and the supply power was 1.21 mW and 1.49 mW. mod_dc itself at
typical and 0.1 FS (signoff sim, schematic) converted within 0.025 %FS at
1.39 mW.

Cause and fix
-------------

The thresholds moved because six input pairs kicked OTA2's outputs much harder
than two pairs kicked each tap. Each comparator input now has its own
13 kohm and 200 fF, so the kick at a trip point is the same on the signal and
threshold gates and barely reaches OUT2 and the ladder.
