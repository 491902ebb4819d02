Cascode gate levels over the corners
====================================

What we saw
-----------

With VBNC made as an nMOS diode plus a resistor carrying a bias current
(and VBPC the same way on the pMOS side), the sinks' drain-source voltage
ranged from 0.12 V at ss and -40 C to 0.30 V at ff and 125 C. The fast corner
then gave 47 dB with the outputs at +-0.21 V, because the cascodes left the
saturation region.

Cause
-----

The constant-gm core's current rises by about 1.8 times from typical to ff
and 125 C and falls to 0.6 times at ss and -40 C, and the rppd corners add
10 %. A level shift of I x R follows that spread, while the saturation
voltages we need to clear change much less.

Fix
---

VBPC is now a tap at 0.83 of VBP, and VBNC sits a quarter of the way from an
nMOS diode (ND) to VDD. Both shifts follow the supply and the thresholds
rather than the bias current. With the outputs at rest the sinks now sit at
0.21 to 0.30 V and the pMOS sources at 0.13 to 0.23 V over the corners, and
ota_dc gives 50.9 dB at the fast corner.
