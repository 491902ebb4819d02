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

Devices at ff, 1.08 V and 125 C
-------------------------------

We looked at the devices of the output stacks in a static estimate: OTA1
in unity feedback through ideal sources, an ideal common-mode loop in place
of the CMFB, and the outputs held at +-0.21 V per side, on the cell as it
was before OTA1 had its own cell. The gain there came out at 45.3 dB, close
to ota_dc's 43.1 dB (high side) and 46.8 dB (low side). Two cascodes leave
saturation, one in each stack:

.. list-table::
   :header-rows: 1

   * - Device
     - Where
     - VDS
     - Saturation voltage
   * - M13, pMOS cascode
     - above the high output (0.79 V)
     - 0.106 V
     - 0.155 V
   * - M11, top source
     - above M13
     - 0.181 V
     - 0.187 V
   * - M8, nMOS cascode
     - below the low output (0.37 V)
     - 0.137 V
     - 0.167 V
   * - M4, fixed sink
     - below M8
     - 0.237 V
     - 0.189 V

The pMOS stack has 0.29 V between VDD and the high output and needs
0.34 V, so moving VBPC would only hand the shortfall from M13 to M11. The
nMOS stack has 0.37 V and needs 0.36 V, and there VBNC puts the spare
margin on M4 rather than M8. Wider cascodes alone do not help: in the same
estimate, a 400u/0.5u pMOS cascode, a 200u/1.5u nMOS cascode or both gave
43.5 to 45.1 dB at ff, 1.08 V and 125 C, against 45.3 dB as drawn. A fix needs a lower saturation voltage
for the top sources, which share VBP with the bias cell's 10u/0.5u
fingers, so it means a different bias for OTA1's output branches or less
current in them.

OTA1's own cell (design note on OTA1's offset in mismatch) has a wider
input pair, which raised ota_dc's gain_pos_db at ff, 1.08 V and 125 C
(fast_hot_low_3v0 of the crossings) from 43.1 to 44.5 dB, and at ss,
1.08 V and 125 C (``--corner slow --at temp=125``) from 44.1 to 44.5 dB.
Both still miss 50 dB, and the output stacks were not changed.

