Wide single fingers in the MOS model
====================================

What we saw
-----------

A replica pMOS drawn as one 33 um finger carried 2.6 uA where a 4-finger
device of the same total width carried 22 uA at the same gate voltage. The
bias replica built from it set VBN more than 100 mV too low.

Cause
-----

The kit's model scales the current with width only up to about 15 um per
finger. A 20 um finger already falls short, and 33 um or 120 um in one finger
gives nonsense. Narrow fingers also differ. In the first VBN replica a 5 um diode finger
mirrored into a 12 um finger gave a ratio well away from 12/5.

Fix
---

Every device in the OTA, the CMFB and the bias is built from fingers of at
most 10 um, and each replica uses exactly the finger width and length of the
device it copies, so that a ratio is a finger count. Other cells should keep
to the same rule and check W/ng in the netlist before trusting a mirror
ratio.
