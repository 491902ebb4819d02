Switched capacitors loading the outputs
=======================================

What we saw
-----------

With 75 fF switched capacitors the first ota_dc transient gave 44 dB at rest
at typical, while the AC sweep of the same OTA with an ideal common-mode loop
gave 55 dB.

Cause
-----

Each switched capacitor is charged to VCMO - VBN and then put between an
output and CMC, once every 25 ns on each output. For the differential signal
CMC is a virtual ground, so this behaves like a resistor of 1/(40 MHz x Cs)
from each output, 330 kohm for 75 fF. The OTA's output resistance is of the
same order, so the gain halved.

Fix
---

The switched capacitors are 2.6 x 2.6 um (10 fF), which looks like 2.5 Mohm
and costs about 1 dB. The continuous capacitors stay at 150 fF. Because the
switched capacitors are small, a wrong start of their charge takes about 16
phases to fade, and the benches reset the outputs and CMC before they
measure.
