Planted level-shifter fault without an operating point
======================================================

What we saw
-----------

The planted fault tests/faults/levelshift_narrow_pulldown.patch draws the
level shifter's pull-down MN2 1.6 um wide instead of 16 um. On the level
shifter's own branch, a patched copy's clkgen run at slow read
late_phase_gap = -0.206 ns, so the fault was caught. In the clean-clone CI
run of the merged design (the new level shifter, OTA1's own cell and the
redrawn unit drivers of integrator 1's array together), the same patched run
stopped before its transient: ngspice reported a singular matrix at
dac_array2's t0n_ref, and dynamic gmin, true gmin and source stepping all
failed. late_phase_gap then has no value, and signoff counts a fault as
caught only when a row goes from pass to fail.

The unpatched slow clkgen run also met the singular matrix at the same
node and converged only through gmin stepping, so the bench's starting point
was marginal with or without the fault. `signoff sim` of the clkgen bench
showed the same on the design as it stands: dynamic gmin stepping at every
corner for the intact design, and at slow for the patched copy no operating
point at all, ngspice's transient operating point failing last with a
singular matrix at the bias cell's ND.

Cause
-----

The operating point starts from zero on every node, and it has to find the
logic state of clkgen, the three level shifters, both dacphase cells and the
six comparators' latches, besides the plates that the phase 2 switches hold.
In the first iteration P and PB of dac_array2 are both low, so the b3
plates have only the 1e12 shunt, which is the singular matrix reported at
t0n_ref. That message is only the first symptom. Direct Newton then fails
at every corner, and with the narrow MN2 the stepping fails as well.

We found the nodes that matter by giving the patched slow run nodesets taken
from the unpatched solution (scratch copies, first operating point only).
All 505 nodes let Newton converge without stepping. The 344 outside the DAC
arrays and the samplers did too, and so did the 229 of them that sit at
0, VDD or VDDH (the logic). Leaving out either the comparators' nodes or the
rest of the logic brought back gmin stepping. At typical the logic alone was
not enough, and the plates of both CMFBs and of sampler2 had to be given as
well. The b3 plates and the bias cell's nodes needed no help.

What we tried
-------------

Before the cause was known, in scratch copies of the failing run: rshunt 1e9
in place of 1e12, a milder slip (MN2 drawn 4 um instead of 16 um), and .ic at
0.6 V on the twelve floating reference plates of dac_array2's b3 branch.
None of these runs found an operating point. With the same .ic the unpatched
run still met the singular matrix at t0n_ref first and again converged only
through gmin stepping.

Then, on the patched slow run:

- .ic on the phases and on each shifter's latch nodes, as int1_settle does.
  The operating point was found, but through dynamic gmin stepping. Adding
  .ic or nodesets on the bias cell's nodes, and .ic on the comparators'
  latches, did not remove the stepping, nor did itl1 = 1000.
- ngspice's transient operating point alone (optran, 5 ns from zero). It
  converged, but it takes the end of that short transient as the operating
  point, so VBN started at 0.02 V (0.12 V without the latches' .ic) instead
  of 0.52 V.
- A 1 ns ramp of VDD and VDDH with uic, .ic on the references, the bias
  cell's capacitors and the comparators' latches (unpatched, slow, whole
  bench). The bias cell had not started 40 ns later (VBN near 0.1 V), the
  selects never changed, so select_margin had no value, and the lowest plate
  read 0.024 V instead of 0.150 V.
- The logic nodesets rounded to 0, VDD and VDDH with the default 100 DC
  iterations fell back to gmin stepping, and they converged directly with
  itl1 = 500.

Fix
---

The clkgen bench now gives nodesets for the starting state with CLK low
(phase 2, every select at code 0): clkgen's nodes, each shifter's nodes and
outputs, the dacphase cells, the selects and the comparators' outputs and
latches, all at 0, VDD or VDDH. The plates of both CMFBs and of sampler2 get
the levels their phase 2 switches give them (VCMO or VMID, 0.45 V near VBN,
0.36 V, VCMX and 0.54 VDD, and 0 V on sampler2's floating pair). The bench
also raises itl1 to 500. Nodesets only seed Newton and are released before
the solution, so the operating point is the circuit's own. The cells and the
planted patch are unchanged.

Results
-------

Every run below is `signoff sim signoff/dsadc.toml clkgen --corner X`,
schematic netlists with integrator 1's array extracted, one corner at a
time. None of the runs with nodesets printed a gmin, source stepping or
singular matrix message, at any corner, intact or patched.

On the intact design the figures are the same as with the old start, except
the latest gate at slow (skew 0.28976 ns before, 0.28966 ns after) and the
lowest plate at fast (0.15905 V before, 0.15907 V after).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - gap_ns
     - 1.260, 1.262
     - 1.195, 1.196
     - 1.465, 1.465
   * - select_margin_ns
     - 1.540, 1.592
     - 1.484, 1.554
     - 1.608, 1.812
   * - levelshift_delay_ns
     - 0.565 to 0.605
     - 0.791 to 0.851
     - 0.490 to 0.513
   * - skew_ns
     - +0.076 to +0.172
     - +0.120 to +0.290
     - +0.054 to +0.114
   * - plate_low_v
     - 0.152
     - 0.150
     - 0.159
   * - plate_over_vdd_v
     - +0.020
     - +0.130
     - -0.103
   * - vddh_power_uw
     - 215.5
     - 172.8
     - 267.0

The patched copy (git apply of the fault's patch to a copy of the tree, then
`make netlists`) now reaches its transient at every corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - gap_ns
     - 0.435, 0.437
     - -0.206, -0.203, missed
     - 0.756, 0.763
   * - select_margin_ns
     - 1.529, 1.581
     - 1.457, 1.525
     - 1.624, 1.792
   * - levelshift_delay_ns
     - 0.582 to 1.629, missed
     - 0.821 to 2.606, missed
     - 0.497 to 1.334, missed
   * - skew_ns
     - +0.076 to +0.172
     - +0.120 to +0.290
     - +0.054 to +0.113
   * - plate_low_v
     - 0.152
     - 0.150
     - 0.158
   * - plate_over_vdd_v
     - +0.037
     - +0.136
     - -0.075
   * - vddh_power_uw
     - 227.8
     - 183.3
     - 285.7

The intact design also needs no stepping at the crossings fast_hot_low_3v0
and slow_bcs_3v0 (signoff sim of records/crossings.toml), where gap_ns reads
1.75 and 1.19 ns and the latest gate +0.168 and +0.290 ns, as in the
crossings record made with the old start.

late_phase_gap fails at slow with -0.206 ns, the figure the shifter's own
branch gave, so the fault is caught by its row again. The slow falling edge
of P1H and P2H also breaks levelshift_delay at all three corners, which the
fault entry does not ask for.

Cost
----

The new start costs nothing. With the machine shared by other simulations
(load 6 to 7 on eight cores), `signoff sim` took 71, 85 and 67 s before and
47, 54 and 70 s after (typical, slow, fast), and the slow deck run by
ngspice alone, back to back, took 73.7 s with the old start and 66.1 s with
the new one.

Status
------

Fixed in the bench. The fault's row has left signoff/pending. The full
`signoff run` with its fault check has not been run on this bench yet.
