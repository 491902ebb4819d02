Whole-modulator runs stopped at a clock edge
============================================

What we saw
-----------

The first whole-modulator runs of mod_dc stopped with "Timestep too small;
timestep = 3.125e-20: trouble with node vrefp". Each stop fell exactly on the
start of a rising CLK edge (1.5124 us at typical with reltol 1e-4, 1.1124 us
at slow and 1.3124 us at fast with KLU and reltol 1e-3, 0.5624 us at slow with
the trapezoidal method), after 20 to 60 clean half-periods. Which runs stopped
changed with every option we tried, so no option alone was a fix.

Cause
-----

The first reading here, a step of 1e-20 s against the 100 pF of a reference
filter, was wrong. The stops we took apart were NaNs from a Newton iterate
that ran away, which ngspice cannot recover from (section "Newton runs away to
NaN" below).

Fix
---

mod_dc drives CLK from a behavioural source, vdd/2 (1 + tanh(100 sin(2 pi
f t))), still through 50 ohm. Its edges are 0.2 ns from 10 to 90 %, like the
pulse source's, and it has no breakpoints. With this clock and a maximum step
of 0.25 ns, mod_dc ran 96 half-periods at 0.8 FS at the typical, slow and fast
corners without a stop (signoff sim, schematic). With a maximum step of 1 ns
mod_dc stopped again, at 0.137 us (slow, 0.8 FS) and 0.462 us (typical,
0.1 FS), away from any edge, so the clock's breakpoints were not the only cause. The slow
corner's log also shows the rppd model warning that its terminal voltages pass
its vmax while Newton iterates, which points at the references' resistor
string. This is not resolved yet.

The testmode bench uses the same clock and 0.25 ns step limit. With the pulse
clock and no step limit it stopped at 0.76 us and 2.66 us in the two slow
samples. With the behavioural clock and a 1 ns step limit it stopped at the
first clock edge after reset (0.112 us). In the clean-clone CI run all nine
mod_dc runs and all six testmode runs finished with the settings above, the
testmode runs in 61 to 67 minutes.

Cost of a half-period
---------------------

ngspice's rusage over the first 12.5 half-periods of mod_dc at typical
(0.1 FS, schematic, 0.25 ns step limit, six other simulations on the
machine) gave 150 accepted and 31 rejected time points per half-period and
3.7 Newton iterations per time point. Device evaluation took 91 % of the
time, about 10 ms per iteration for the whole modulator, so the cost is set
by the number of iterations and not by the matrix.

We tried to lift the step limit again on the same window, one option at a
time. Every run stopped with "Timestep too small" and the trouble node vrefp
within 0.4 ns before a falling CLK edge.

.. list-table::
   :header-rows: 1

   * - Step limit and options
     - Stopped at
   * - 0.5 ns
     - 287.3 ns
   * - 0.5 ns, method=trap
     - 287.2 ns
   * - 0.4 ns
     - 237.5 ns
   * - 0.5 ns, itl4=40
     - 112.4 ns
   * - 0.5 ns, rshunt=1e10
     - 87.1 ns

Looser abstol, vntol and chgtol (1e-10, 1e-5, 1e-15) at 0.25 ns ran, but
with 2.3 times the rejected points. The limit therefore stays at 0.25 ns.

The testmode bench was dearer per half-period than mod_dc (12 to 13 s
against 7 to 8 s in CI) because ngspice lowers trtol from 7 to 1 for the
whole circuit as soon as an XSPICE device is present, and the logic's
bridges and d_cosim are XSPICE devices. The bench now sets xtrtol=7, so the
analog circuit runs with the same truncation control as mod_dc.


Truncation tolerance
--------------------

With the comparators' input filters and the dacphase cells in, the step
limit is no longer what sets the step. A copy of mod_dc at typical and
0.1 FS over 16 half-periods (400 ns, integrator 1's array extracted, run
directly with ngspice beside other simulations) gave:

.. list-table::
   :header-rows: 1

   * - Options
     - Newton iterations
     - Accepted, rejected points
     - Outcome
   * - 0.25 ns, reltol 1e-4 (reference)
     - 25421
     - 5524, 1867
     - ran
   * - 0.25 ns, reltol 1e-3 (the bench today)
     - 12151
     - 2725, 623
     - ran
   * - 0.5 ns, reltol 1e-3
     - 12775
     - 2126, 652
     - ran
   * - 0.25 ns, trtol 20
     - 8701
     - 1959, 238
     - ran
   * - 0.25 ns, trtol 20, abstol 1e-9 or vntol 1e-5
     - 8682, 8731
     - 1952, 1960
     - ran
   * - 0.25 ns, trtol 50
     - 7655
     - 1645, 41
     - ran
   * - 0.25 ns, trtol 50, vntol 1e-5
     - 5942
     - 365, 20
     - stopped at 88.7 ns
   * - 0.5 ns, trtol 20
     - 6682
     - 284, 67
     - stopped at 87.5 ns
   * - 1 ns, trtol 20
     - 9959
     - 995, 270
     - ran, 7.9 iterations a point

Against the reference, the bench's own settings keep X1's differential
within 0.02 mV and OUT2's within 0.3 mV at the middle of every half-period,
and trtol 20 within 0.07 mV and 3.3 mV. X1's difference does not grow from
one half-period to the next, so the charge that each transfer moves is the
same to far better than the DC figures need.

We then ran mod_dc at all nine points with trtol 20 (signoff sim, -j 3).
At typical it read -0.697601 FS at -0.7 FS (0.2399 % FS) and 0.100694 FS
at 0.1 FS (0.0694 % FS) with 507 Newton iterations a half-period instead
of 747, but the run at 0.8 FS stopped at 1.6127 us with "Timestep too small"
(trouble node vrefp), and we stopped the other corners. trtol stays at its
default of 7.

The stops are not slow Newton convergence. The 0.5 ns, trtol 20 run stops
at the same time with the same iteration count whether itl4 is 10 or 100,
so every attempt after the cut fails within a few iterations, down to a step
of 6e-22 s. The last accepted point lies 40 ps into a falling CLK edge
(clk at 0.89 V), with every node inside the rails except the comparators'
latch pull-down nodes at about -0.16 V. The same run with the Sparse solver
stops 0.8 ns later and names clk as the trouble node, so the node that
ngspice names follows the solver's ordering and tells little. The same run
with method=trap went through 400 ns, while the earlier trap run with
trtol 7 stopped. The cause is not found, and the cost target of mod_dc
stays unmet (pending row ci_cost).

int1_start, which has no comparators, ran at trtol 20 at all three corners
(signoff sim, three runs at once beside other simulations) in about 6.5
minutes a run instead of 10. It read 2.95, 3.03 and 4.60 mV (typical, slow,
fast) where the clean-clone CI run at trtol 7 read 4.45, 3.06 and 3.17 mV.
The row allows 20 mV, but we have no reference run at tight tolerances to
tell which set is nearer, so the bench keeps trtol 7 as well. Those runs
were made with the first level shifter and the pulse clock, before the
change below.

int1_start
----------

int1_start kept the pulse clock and ngspice's default step until the level
shifter was redrawn without contention. With the new cell it stopped at
typical with the same message and trouble node, at 1.1624 us, the start of a
rising CLK edge. The same bench with the first cell read 3.17 mV in 9.3
minutes (signoff sim, schematic). In scratch copies of the bench with the new
cell, the behavioural clock alone stopped at 0.532 us, during the supply
ramp, and the behavioural clock with the 0.25 ns step limit ran through and
read 2.53 mV in 17.8 minutes. int1_start now uses both, like mod_dc and
testmode. Through signoff sim it read 2.33 mV at slow in 16.1 minutes and
4.44 mV at fast in 16.5 minutes, the two runs side by side, and 2.53 mV at typical in 16.2 minutes.

Trapezoidal rule
----------------

The configuration's [spice] options set method=gear for every deck. In the
model's threshold run (clkgen, the level shifters, OTA2 with its CMFB, the
ladder and all six comparators, the same clock and 0.25 ns step limit), run
alone on one deck, method=trap took 13739 Newton iterations and 3757 time
points where gear took 20727 and 5727, and read every strobe's OUT2 within
0.2 mV and every decision the same. modulator.inc and the threshold run now
set method=trap, with trtol, reltol and the step limit unchanged; the other
block benches keep gear.

We then ran every whole-modulator run that CI makes, through signoff sim:
mod_dc at -0.7, 0.1 and 0.8 FS at the three corners, and testmode in both
samples at the three corners, nine to ten simulations at once on the eight
cores. None stopped. Against the clean-clone CI run of 15:24 UTC (gear,
eight at once):

.. list-table::
   :header-rows: 1

   * - Run
     - Newton iterations, trap / gear
     - Accepted and rejected points, trap / gear
     - Transient seconds, trap / gear
   * - mod_dc, typical, 0.1 FS
     - 64633 / 87005
     - 13735 + 2468 / 18856 + 5093
     - 927 / 1064
   * - mod_dc, slow, 0.8 FS
     - 64123 / 85589
     - 13090 + 2526 / 18093 + 5165
     - 844 / 1026
   * - testmode, typical, sample 1
     - 163007 / 220766
     - 34921 + 6219 / 48071 + 12833
     - 2254 / 2621
   * - testmode, slow, sample 2
     - 160683 / 218754
     - 33359 + 6091 / 46364 + 13013
     - 2228 / 2624

Per half-period mod_dc now takes 673 Newton iterations instead of 906, and
testmode 657 instead of 890; the seconds fell less than the iterations
because the machine carried more runs than cores. The figures moved within
what the runs resolve: mod_dc read 0.177, 0.069 and 0.076 % FS at typical
(gear 0.177, 0.038 and 0.076; the window's step is 0.032 % FS) and 1.590 mW
against 1.588 mW, and testmode_reading 0.021 / 0.004, 0.059 / 0.151 and
0.069 / 0.008 % of a unit (samples 1 / 2 at typical, slow and fast; gear
0.025 / 0.058, 0.149 / 0.181 and 0.018 / 0.076). With fixed seeds the runs
repeat exactly, and CI makes the same runs. The cost targets stay unmet
(pending row ci_cost).


Newton runs away to NaN
-----------------------

A stop is a NaN, not a step too small to solve. PSP as the kit compiles it
for ngspice (psp103.osdi) has no Newton limiting, so when a time point starts
far from its solution an iterate can run off to thousands of volts, and PSP
returns NaN once a drain or source sits about 1e6 V from the other terminals
(a lone sg13_lv_nmos at its operating point gave finite currents with its
drain at 1e5 V and NaN at 1e6 V).
ngspice then cuts the step by eight and tries again, but it starts from the
last iterate and not from the last accepted point, and the PSP instances are
evaluated at that iterate. Every retry fails down to the smallest step and the
run ends with "Timestep too small". After the stop of the scratch deck below,
and after that of mod_dc at typical and 0.8 FS with trtol 20, ``show all``
printed NaN for every device current but a few zeros (2194 of 2259 values in
mod_dc). The operating point meets NaN iterates as well (``set ngdebug``
reports them during gmin stepping), but gmin stepping goes back to its last
good solution, which the transient does not. The node that the final message
names comes from ngspice's convergence test on those values and says nothing
about where the trouble began: vrefp, clk and clkgen's CLKB all sit early in
the node list. The
rppd warnings about vmax in the earlier slow-corner log are the same runaway
seen from the ladder, because the kit sets vmax to 9.9e9 V.

The stop needs neither integrator. A scratch deck of the six comparators with
their ladder, clkgen, both level shifters and the bias cell, with OUT2 driven
from a slow sine through 2 kohm, ran 200 half-periods at the bench's options
(trap, trtol 7, 0.25 ns) and stopped at 1.04 us with trtol 20. With a 0.5 ns
step limit it stopped with either method at trtol 7 and 20. clkgen alone, its
comparator loads replaced by capacitors, ran 200 half-periods at 0.5 ns and
trtol 20. Each of the 20 stops we met fell between 0.4 ns before and 3.4 ns
after a clock edge, while clkgen and the comparators switch.

To see which nodes run away we hung an r3_cmc resistor of 1e15 ohm with a low
vmax on every node of the comparators, clkgen and the ladder, so that each one
names itself in the log when Newton takes its node past vmax. With vmax at
30 V about 120 iterates passed it in the 37 ns that run lasted, first in the
comparators' force logic and latches, then on CMPCK, SM and P1. With vmax
at 1000 V only clkgen's P1 passed it, just before the NaN. The runaway spreads
through the switching logic and does not start at one faulty node.

The truncation tolerance and the method decide how often a point starts far
off. With trtol 20 the steps stay at the 0.25 ns limit through the switching
events. The trapezoidal rule does not damp its error at nodes whose time
constant is far below the step, so the accepted points after an edge carry
overshoots. Over the first 100 ns of mod_dc at a 0.5 ns limit and trtol 20,
trap took 17 of the 653 low-voltage nodes below -0.3 V (clkgen's N2M to
-0.89 V) and a level shifter node to 3.80 V, where gear kept every
low-voltage node between -0.20 and 1.41 V. The trap run of mod_dc at typical
and 0.8 FS with trtol 20 took 10.9 Newton iterations a time point, against 4.0
at trtol 7, and stopped at 0.39 us.

We ruled out the rppd model (every rppd in the scratch deck replaced by an
ideal resistor, still stopped), the level shifters and bias cell (removed,
still stopped), the force logic's node between two off NMOS when FORCE_EN and
FORCE_VAL are low (FORCE_VAL high, still stopped), a lack of capacitance on the
latch stack nodes (2 fF added to each, still stopped; every source and drain
already gets junction area from the kit's subcircuit), chgtol of 1e-15 and
1e-16, xmu 0.4, and breakpoints 0.35 to 0.15 ns ahead of every clock edge. No
circuit change is needed.

Trying trtol 20 with gear
-------------------------

Gear damps the overshoots, and in the scratch deck at gear, trtol 20 and
0.25 ns three OUT2 sines (periods of 0.91, 1.37 and 2.3 us) each ran
200 half-periods without a stop. We therefore ran the nine mod_dc runs with
method=gear and trtol=20 in modulator.inc, and then the same nine with the
benches' trap at trtol 7 for comparison (signoff sim, schematic, each set
three at once beside other simulations, starting 05:15 and 05:41 UTC). The
trap runs all went through. The gear run at fast and -0.7 FS stopped, with
trouble node vrefp, so the benches keep trap at trtol 7:

.. list-table::
   :header-rows: 1

   * - Run
     - error_pct_fs, trap / gear
     - model_error_pct_fs, trap / gear
     - Newton iterations, trap / gear
     - Accepted and rejected points, trap / gear
     - Transient seconds, trap / gear
   * - typical, -0.7 FS
     - 0.177 / 0.208
     - 0.063 / 0.095
     - 63952 / 57822
     - 13629 + 2385 / 12868 + 2169
     - 377 / 340
   * - typical, 0.1 FS
     - 0.069 / 0.038
     - 0.126 / 0.095
     - 64633 / 57803
     - 13735 + 2468 / 12858 + 2192
     - 394 / 346
   * - typical, 0.8 FS
     - 0.076 / 0.076
     - 0.063 / 0.063
     - 64422 / 57997
     - 13735 + 2511 / 12838 + 2203
     - 394 / 366
   * - slow, -0.7 FS
     - 0.177 / 0.177
     - 0.063 / 0.063
     - 64170 / 57481
     - 13099 + 2465 / 12247 + 2101
     - 381 / 369
   * - slow, 0.1 FS
     - 0.038 / 0.038
     - 0.095 / 0.095
     - 64300 / 58785
     - 13129 + 2443 / 12352 + 2187
     - 369 / 384
   * - slow, 0.8 FS
     - 0.170 / 0.139
     - 0.000 / 0.032
     - 64123 / 57669
     - 13090 + 2526 / 12251 + 2134
     - 374 / 379
   * - fast, -0.7 FS
     - 0.208 / stopped at 1.5151 us
     - 0.032 / none
     - 63033 / 72906 to the stop
     - 13538 + 2298 / 7956 + 1234
     - 422 / 464
   * - fast, 0.1 FS
     - 0.069 / 0.038
     - 0.095 / 0.063
     - 62128 / 55071
     - 13537 + 2258 / 12552 + 1862
     - 416 / 356
   * - fast, 0.8 FS
     - 0.076 / 0.076
     - 0.126 / 0.126
     - 62035 / 55509
     - 13561 + 2279 / 12597 + 1865
     - 392 / 370

Where they went through, the gear runs took a tenth fewer Newton iterations
and the errors moved by one step of the mean code's window (0.032 % FS) at
most. The power read 1.590 to 1.592 mW at typical with either method. The
seconds compare loosely, because the machine's load changed between the two
sets. The gear run that stopped had taken 7.9 iterations a time point against
3.8 in the others, so Newton struggled there long before the NaN. testmode
was not run with these settings.

The fault lies in the simulator and the compiled model, not in the circuit:
ngspice would need to restart a failed step from the last accepted point, or
the model would need Newton limiting, before a looser tolerance can hold.
Until then the cost targets stay open (pending row ci_cost).
The model's threshold run and the quantizer bench use the same clock and
comparators at trtol 7; the scratch deck, which is close to both, stopped at
trtol 20 with trap and ran with gear, but we ran neither bench at trtol 20.
