Floating plates kicked below ground in the gap
==============================================

What we saw
-----------

The plate-a switches of both samplers are sg13_hv nMOS on P1H and P2H. They
open 0.3 ns after the virtual-ground switches, so at that moment both plates
of the capacitor float and their only path to ground is a few tens of
femtofarads of junction and wire. Whatever charge the opening switch leaves
behind moves both plates together.

In the first cut of sampler2 the plate-a short (8u/0.45u) and the sampling
switches (8u/0.45u) had no such limit. In a transient of integrator2 around a
one-pole stand-in for the OTA, plate b of the set that had just transferred
fell to -0.50 V at the end of P2 (typical) and -0.42 V (ff, 125 C), about
0.8 V below the summing node. The junctions of its lv switches were forward
biased and, worse, those switches saw 0.4 V of gate-source voltage with their
gate at 0 V, so they conducted from VCMX and S2 in the gap. The summing nodes'
common mode drifted to 0.53 V at typical.

The input sampler showed the same effect more weakly. With 10u/0.45u phase
switches, plate b of the input capacitors fell to -0.03 V at typical and
-0.21 V at ff, 125 C.

Cause
-----

The plate-a short is the worst case, because neither of its sides is driven
when it opens and its whole channel charge lands on the two floating pairs. A
sampling switch has a driven side (X1 or the input node AP) that takes most of
its channel charge. What remains is its overlap charge and part of the channel
charge. The gate swing of 3.0 to 3.6 V makes both large.

Fix
---

We made the opening switches as small as their time constants allow and added
a 50 fF cap_cmim (5.7 x 5.7 um) from each plate a to VSS, so that the kick is
spread over about five times more capacitance:

- sampler: phase switches 6u/0.45u, 50 fF on IA and on IB;
- sampler2: sampling switches 6u/0.45u, plate-a short 2u/0.45u, 50 fF on each
  of the four plate-a nodes.

A cap on plate a costs the integrator nothing, because plate a is driven in
every phase and its charge to ground never reaches a summing node. A cap on
plate b would load the summing node instead.

Lowest plate-b voltage in the gap, same transients after the fix:

.. list-table::
   :header-rows: 1

   * - Node
     - Before, typical
     - Before, ff 125 C
     - After, typical
     - After, ff 125 C
   * - sampler2, plate b
     - -0.50 V
     - -0.42 V
     - +0.14 V
     - +0.11 V
   * - sampler, plate b of input cap A
     - -0.03 V
     - -0.21 V
     - +0.29 V
     - +0.035 V
   * - S2 common mode
     - 0.53 V
     - 0.34 V
     - 0.41 V
     - 0.32 V

The input sampler still comes within 35 mV of ground at ff and 125 C with
the input at 0.3 V, where the kick is largest. Its lv switches then see no
positive gate-source voltage, and we estimate their leakage over the 2 ns
gap at below 0.01 % of the input charge. If the extracted layout adds less plate
capacitance than the 10 fF of wire load assumed here, the absorbers must grow
with it.
