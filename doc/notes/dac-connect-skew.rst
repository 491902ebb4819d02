DAC charge ahead of the signal charge
=====================================

What we saw
-----------

The DAC arrays took clkgen's lv late phases P1 and P2 straight into their
unit muxes, while the input sampler, sampler2 and the CMFBs switch on P1H and
P2H, which the level shifters make from the same P1 and P2. The DAC's
reference plates therefore connected one shifter delay before the input and
X1 plates. In the whole-modulator run at slow of the first landing, P1 reached
half swing 2.0 ns after the strobe edge and P1H 3.0 ns, so the DAC charge
arrived about 1 ns early and OTA2's summing node jumped by 0.11 V ("Design
review of the architecture", Review of the first landing, R3-2). The order
flips at fast. int1_settle drove P1 and P1H from ideal pulses on one edge and
could not show it.

Cause
-----

Two paths from one clock edge, one of them through the level shifter, whose
rising delay runs from about 0.4 ns at fast to 1.1 ns at slow and cold. No
fixed delay on the lv side can follow that spread over the corners.

Fix
---

Each integrator now has a dacphase cell beside its DAC array. Its late phase
P1D is the AND of P1 and P1H, with P1H sensed on the lv side:

.. list-table::
   :header-rows: 1

   * - Device
     - Role
   * - lv nMOS (gate P1) in series with hv nMOS (gate P1H), 8u each
     - pull the internal node down only once both phases are high; the hv
       device sits next to the node because P1H arrives last
   * - lv pMOS (gate P1), 2u
     - pulls the node up as soon as P1 falls
   * - hv pMOS (gate P1H), 0.5u/0.4u
     - holds the node up while P1 is high and P1H is still low
   * - inverter 12u/3u
     - drives one array's muxes, skewed for a fast rising edge

The hv nMOS conducts well before P1H reaches half swing, so P1D reaches half
swing 0.03 ns (slow) to 0.11 ns (fast) ahead of P1H, and the array's own mux
and inverters bring the reference-switch gates to within 0.13 ns of it. P1D
still falls with P1, about 1.1 ns before P1H at slow. That is harmless,
because the virtual-ground switches have already opened on P1E and no charge
moves when a reference plate lets go.
The gate of an lv device never sees VDDH, since P1H only drives hv devices.

The DAC arrays keep their ports. integrator1 and integrator2 feed them P1D
and P2D in place of P1 and P2, and clkgen's P1 and P2 now drive only the level
shifters, the two dacphase cells and the strobe.

The b3 branch of dac_array2 lagged behind the b2 units by a further 0.25 ns
at slow (scratch runs of the clkgen bench before the wire loads), because its P and PB came from a NOR with 0.5u pull-downs and a 2u/1u
inverter into twelve stack gates. The pull-downs are now 2u and the inverter
4u/2u, which brings the latest b3 gate within 0.03 ns of the latest b2 gate
at slow.

Result
------

The clkgen bench loads every phase with both integrators and the quantizer,
and measures each reference-switch gate of unit 0 in both arrays and of the b3
branch against the samplers' P1H or P2H, all at half swing. Schematic,
signoff sim, two transfers per run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew, earliest to latest gate
     - Gap
     - Select margin
   * - typical
     - -0.045 to +0.024 ns
     - 0.96 ns
     - 1.63 ns
   * - slow
     - +0.016 to +0.121 ns
     - 0.88 ns
     - 1.90 ns
   * - fast
     - -0.086 to -0.034 ns
     - 1.13 ns
     - 1.55 ns

A positive skew means that the DAC connects after the samplers. The gap is
set by P1H or P2H falling against clkgen's next lv phase rising, and the
select margin is taken at 50 mV of comparator overdrive.

Whole modulator
---------------

We ran scratch copies of mod_dc (schematic, 96 half-periods, same deck with
OTA2's and OTA1's summing nodes and the phases saved) once at slow with
0.8 FS and once at fast with -0.7 FS. Both convert: the mean code is
0.7980 FS at slow (0.202 % FS error, 1.28 mW) and -0.6995 FS at fast
(0.051 % FS, 1.58 mW). For
comparison, the design before this change ran 40 half-periods at the same
points. At each connect edge we took the largest change of each summing
node's differential voltage from 1.5 ns before to 2 ns after P1H or P2H
reached half swing:

.. list-table::
   :header-rows: 1

   * - Run
     - DAC phase against P1H or P2H
     - OTA2, median and largest step
     - OTA1, median and largest step
   * - slow, before
     - -0.92 ns
     - 146 mV, 189 mV
     - 181 mV, 234 mV
   * - slow, now
     - -0.05 ns
     - 64 mV, 95 mV
     - 69 mV, 78 mV
   * - fast, before
     - -0.36 ns
     - 175 mV, 237 mV
     - 222 mV, 280 mV
   * - fast, now
     - -0.10 ns
     - 174 mV, 241 mV
     - 107 mV, 165 mV

At slow the early DAC step is gone from both summing nodes. At fast OTA1's
step halves, but OTA2's does not change, so at fast something other than the
skew moves OTA2's summing node at the connect edge (design note on OTA2's
summing node at the connect edge).

Not rerun
---------

After this change we ran clkgen and int1_settle at every corner, the two
scratch copies of mod_dc above and ota_step at slow (0.097 %, met). int1_start
at typical did not finish within 15 minutes and was stopped, so its figure is
not checked. ota_dc, comp_offset, testmode and mod_dc through signoff were not
rerun.
