Second operating point lost with clkgen in int1_settle
=====================================================

What we saw
-----------

int1_settle takes a first operating point to read the bias cell's levels,
sets them into the initial conditions with alterparam and solves again. Once
the ideal phase sources were replaced by clkgen and the level shifters, the
first solution converged only through the transient operating point and the
second failed with "timestep too small; initial timepoint: trouble with node
vrefp" (typical, -40 C).

Cause
-----

The run starts inside phase 1 with CLK high, but clkgen's non-overlap NORs and
the shifters' cross-coupled hv pMOS pairs are latches, and nothing told the
solver which state they hold. We did not look further into why Newton stalls
on the second pass only.

Fix
---

The bench sets initial conditions on the phases (P1E and P1 high, P2E and P2
low) and on each shifter's two latch nodes, which matches the state that CLK
high selects. Both operating points then converge at every corner and
temperature that int1_settle runs, most of them after dynamic gmin stepping.
At typical and -40 C the first one still needs the transient operating point,
and the second converges.
