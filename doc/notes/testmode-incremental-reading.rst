Test-mode reading made incremental
==================================

What we saw
-----------

The first test-mode reading settled each of its two chop states for 16
half-periods and summed the free units' codes over 128 more under a
triangular window. In the first clean-clone CI run it missed its charge bench
by 0.289 % of a unit at slow in sample 2 (limit 0.2 %), while the other five
runs read 0.015 to 0.192 %. One reading cost 306 half-periods, the longest
run in CI at 61 to 67 minutes.

Cause
-----

We split the miss into its parts before changing anything.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Where it comes from
   * - the reading's own scatter
     - 0.063 % rms, 0.167 % worst over 200 draws
     - ``make logic-sim``: dsadc_ctrl around the real-number model, 0.1 %
       unit errors, offsets up to 1 % FS
   * - the charge bench's snapshot
     - not measured apart
     - the old charge bench integrated one pair of transfers at 5.74 us, so
       it carried that half-period's virtual-ground error, which follows the
       loop's state, while the reading averages 256 half-periods

The triangular window leaves the loop's state at the start and end of each
chop state in the sum, weighted by the window's edges. That residue is what
scatters, and with 0.167 % of a unit already spent on it a transistor run has
only 0.03 % left for everything else. The snapshot error is a second,
independent part of the same size as the differences seen between samples.

Fix
---

The reading is now incremental. At the start of each chop state dsadc_ctrl
asserts TEST_RESET for two clocks, and the intreset cell shorts both outputs
and both summing nodes of each integrator, which empties the integrating
capacitors. After the release the free units' codes of 96 half-periods are
weighted by 96, 95, down to 1 (a cascade of two integrators), so the loop's
final state enters the sum with a weight of one half-period and its start is
exactly zero. The window sums to 4656. The reading is still half the
difference of the two states' sums, so offsets cancel as before.

.. list-table::
   :header-rows: 1

   * - Reading
     - Half-periods
     - Miss, rms
     - Miss, worst
   * - triangular, 2 x (16 + 128)
     - 288
     - 0.063 %
     - 0.167 %
   * - incremental, 2 x (6 + 98), 96 weighted
     - 208
     - 0.023 %
     - 0.056 %

Both lines come from ``make logic-sim`` (200 seeded draws). Moving the
window's start by one half-period either way changed the worst miss by less
than 0.01 %, because the codes decided while the integrators are held at zero
are the same in both chop states and cancel.

The charge bench now integrates the current through the pair's
virtual-ground switches over each state's 96 weighted half-periods, from the
release of TEST_RESET, and takes the difference of the two states as the
reading does. Its virtual-ground error is then the window's mean and not one
half-period's.

The bench's tester now waits 12 clocks after it enables test mode and before
it starts the reading, as a production tester would. In the first incremental
runs it started at once, and slow sample 1 read 0.150 % low against its charge
bench (a miss of 0.168 %), where the same sample read within 0.03 % at typical
and fast. We suspect that the bias and both CMFB loops, which start from
the bench's initial conditions, still drift during the first chop state at
slow, and a single chop does not cancel a drift. No run has confirmed that
cause on its own. With the wait the bench runs 248 half-periods.

.. list-table:: First incremental runs, without the wait (signoff sim, schematic, integrator 1's array as schematic)
   :header-rows: 1

   * - Corner
     - Sample 1: reading, charge, miss
     - Sample 2: reading, charge, miss
   * - typical
     - -0.022, -0.028, 0.007 %
     - -0.129, -0.141, 0.012 %
   * - slow
     - -0.150, +0.018, 0.168 %
     - -0.107, -0.085, 0.023 %
   * - fast
     - 0.000, -0.023, 0.023 %
     - -0.129, -0.150, 0.021 %

The four runs at slow and fast counted the forced units' codes against the forcing at the
centre of each of the 208 forced half-periods and found no difference, so all
three DAC branches followed the forced pattern.

In normal operation TEST_RESET is low. The hv output switch (2u/0.45u) adds
about 2 fF to each integrator output. We estimate its leakage, with at most 0.5 V
across it, as far below the 45 fC that a unit moves each half-period; no run has measured it alone. mod_dc at typical and 0.1 FS read the same code error and power with the cell as without it (0.0253 % FS, 1.377 mW). The
summing-node switch sees only the virtual-ground error.

Status
------

In the clean-clone CI run of 2026-12-21, with integrator 1's array extracted
and the tester's wait in, every run met the 0.2 % limit.

.. list-table:: testmode in CI (schematic, integrator 1's array extracted)
   :header-rows: 1

   * - Corner
     - Sample 1: reading, charge, miss
     - Sample 2: reading, charge, miss
   * - typical
     - 0.043, 0.096, 0.053 %
     - 0.215, 0.295, 0.081 %
   * - slow
     - 0.022, 0.074, 0.052 %
     - 0.215, 0.312, 0.097 %
   * - fast
     - 0.022, 0.173, 0.152 %
     - 0.236, 0.327, 0.091 %

All six readings sit below their charge benches, by 0.05 to 0.15 %, where the
schematic runs scattered to both sides. That looks like a systematic part that
came with the extracted array, and it is not yet explained. The forced-code
check found no difference in any of the six runs.
