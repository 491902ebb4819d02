Operating point lost with cross-coupled late phases
===================================================

What we saw
-----------

The first clkgen made each late phase wait for the other late phase:
P1 = NOR(P1E delayed, P2) and P2 = NOR(P2E delayed, P1), beside the
cross-coupled NOR pair of the early phases. With some sizes of the
late-phase delay inverters the operating point did not converge: gmin
stepping, source stepping and the transient operating point all failed
("timestep too small"), at typical as well as at slow. Other sizes of the
same circuit converged, and an ngspice rshunt of 1e12 made the failing one
converge too.

Cause
-----

Breaking the loops one at a time in a scratch copy showed that the late
pair is the culprit: without it the operating point converged at once, and
with only the early loop broken it still failed. We did not find out why
Newton stalls there; the late pair is a latch whose inputs are still
undecided during the first iterations, and that is enough to avoid.

Fix
---

Each late phase now waits for the other early phase instead:
P1 = NOR(P1E delayed, P2E) and P2 = NOR(P2E delayed, P1E). The early phase
runs ahead of its own late phase by the late delay on both edges, so P1 still
cannot rise before P2E has fallen, and P2E falls 2.1 to 2.5 ns before P1E
rises. The late phases would overlap only if the late delay exceeded the
gap. The whole modulator cannot rely on rshunt, which signoff does not set.
