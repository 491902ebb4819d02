Gain lost in the nMOS sinks
===========================

What we saw
-----------

The first sizing of the OTA (sinks 10u/0.5u fingers, cascodes 0.3 um long,
0.77 mA in all) gave 37 to 39 dB of DC gain at rest in an AC sweep of the
OTA alone with its common mode held by an ideal loop. The pMOS side of the
output stage had more than 2 Mohm, the nMOS side only 40 to 150 kohm.

Cause
-----

The sg13_lv nMOS has a low intrinsic gain at these lengths. At 2.5 uA/um and
0.3 V we measured gm/gds of 27 at L = 0.5 um, 34 at 1 um and 43 at 2 um,
against 65 to 90 for the pMOS cascodes. The sinks also carry half the tail current on top of
the branch current, so their output resistance was about 5 kohm, and the
input devices' own output resistance sits in parallel with it.

Fix
---

We lengthened the fixed sinks to 3 um, the nMOS cascodes to 1.5 um and the
input pair to 0.3 um, and cut the branch current to a quarter of the tail
(5 units against 20). The pMOS sources and cascodes were widened, because at
ff and 125 C the currents double and their saturation voltage set the top of
the swing. With the bias cell in place, ota_dc gives 54.5 dB at typical,
56.5 dB at slow and 50.9 dB at fast, worst case over the four operating points.
