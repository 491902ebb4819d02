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

Still not fixed. With the threshold-referenced bias the unit current at ss
and 125 C rose from 10.0 to 11.9 uA, and the denser CMC fingers need 0.25 V
against the folding node's 0.22 V there, so this case now gives 44.1 dB
(50.2 dB at rest). Shorter pMOS cascodes (0.3 um) gave 44.2 dB and fifteen
nMOS cascode fingers 44.0 dB. A wider OTA on a smaller unit (8.9 uA at ss
and 125 C) gave 46.4 dB but settled in 17.3 ns. Holding the swing at 1.08 V
and 125 C would need all four devices of each output stack near weak
inversion, which we have not tried. The fast corner now has 2.2 dB of
margin.
