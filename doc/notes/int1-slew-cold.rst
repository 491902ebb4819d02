First integrator slews at slow and cold
=======================================

What we saw
-----------

int1_settle measures the transfer that carries -0.8 FS of input and the full
DAC on both sides of the bilinear branch, a step of -357 mV at X1. With the
kit OTA, CMFB and bias cells it settled to 0.1 % in 7.9 to 17.6 ns at the
typical and fast corners and at slow and 125 C, but took 27.1 ns at slow and
-40 C, against 20 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 125 C
   * - typical
     - 17.6 ns
     - 11.9 ns
   * - slow
     - 27.1 ns
     - 15.7 ns
   * - fast
     - 11.8 ns
     - 7.9 ns

Cause
-----

When the virtual-ground switches close, the summing nodes jump apart by
0.35 V (S1P to 0.09 V, S1N to 0.45 V) and X1 first moves 0.23 V the wrong
way through Cint1. From there the error falls almost linearly, at about
38 mV/ns differential, for 15 ns, which is slewing. OTA1's tail current in the
same run is 127 uA at slow and -40 C and 208 uA at slow and 125 C, while the
input devices' gm is 1.6 to 1.7 mS at both. The bias holds gm, so the current
and the slew rate fall in the cold.

The switches are not the limit. A run with every switch of sampler and
dac_array made three times wider settled in 26.8 ns instead of 27.1 ns. The
slowest branch is a DAC cap whose plate a rises by 0.6 V. Its plate b jumps
above the summing node and its switch passes a saturated current, so plate b
is still 90 mV above S1N 2.6 ns after the edge, but within 17 mV after 4.6 ns,
well before the OTA has finished slewing.

Fix
---

OTA1 needed more slew current at slow and -40 C, which these cells cannot
give. The bias was changed to a threshold-referenced loop whose current rises
at ss and in the cold (see ota-cold-settling.rst). With it, int1_settle gave
9.4 / 13.5 ns (typical, -40 / 125 C), 11.5 / 15.8 ns (slow) and 8.0 / 12.0 ns
(fast), each run by ``signoff sim`` on the schematic.
