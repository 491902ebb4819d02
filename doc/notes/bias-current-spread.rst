Bias current spread over corners
================================

What we saw
-----------

With the constant-gm core, the OTA's unit finger (10u/0.5u on VBP) carried
6.1 uA at ss and -40 C and 20.9 uA at ff and 125 C. OTA1's tail followed,
from 117 to 425 uA, and the first integrator slewed too slowly at slow and
-40 C while the fast corner ran short of headroom.

Cause
-----

Three effects added up. The weak-inversion core is PTAT and follows the rppd
corners, so it gave 1.2 to 3.4 uA. Its nMOS diode (four 10u/1u fingers) sat
at only 55 mV at ff and 125 C, below two thermal voltages, while the
8-finger mirror into VBP had 0.9 V of drain voltage. The mirror ratio was
therefore 4.6 there instead of 2 (2.8 at ss and -40 C). Finally, the VBPC
divider draws VBP/R from the same diode, and VBP is 0.58 V at ss and 1.08 V
but 0.90 V at ff and 1.32 V.

Fix
---

The core, its start-up branch and the mirror were removed. M3 (10u/1u) now
holds VTR one gate-source voltage above VSS, M4 passes VTR/R1 into the unit
diode M1, and a unit finger M2 biases M3. Because the threshold rises at ss
and in the cold, this current does too, which is where the OTA needs it.
The divider current through M1 starts the loop, so no start-up branch is
needed, and bias_start sees the cell follow both supply ramps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit before (uA)
     - Unit now (uA)
   * - slow, -40 C
     - 6.1
     - 15.1
   * - slow, 125 C
     - 10.0
     - 11.9
   * - typical, -40 C
     - 8.5
     - 16.1
   * - typical, 27 C
     - 10.2
     - 14.8
   * - typical, 125 C
     - 14.2
     - 12.6
   * - fast, -40 C
     - 11.6
     - 17.5
   * - fast, 125 C
     - 20.9
     - 13.6

The OTA's gm no longer stays constant. The input pair's gm is 1.72 mS at
slow and 125 C, the lowest of all corners, which still clears the 1.4 mS
that settling needs there.
