Swing at slow and 125 C
=======================

What we saw
-----------

ota_dc at the slow corner with the temperature raised to 125 C gives
46.1 dB with OTA1's outputs at +0.21 V per side (48.9 dB at -0.21 V, 51.8 dB
at rest). The three corners of the sign-off table all meet 50 dB.

Cause
-----

With VCMO at 0.58 V and the outputs at +-0.21 V, the top pair has 0.29 V
between VDD and the high output, while its source and cascode need about
0.18 V and 0.15 V to stay saturated at 125 C. The low output leaves 0.37 V
for the nMOS sink and cascode, which need about 0.34 V, so that side is at its
edge too.

Status
------

Not fixed in this cut. Wider pMOS sources and cascodes, or a VCMO a little
below 0.54 VDD at low supply, are the next things to try. Both cost something
at the fast corner, which has only 0.9 dB of margin.
