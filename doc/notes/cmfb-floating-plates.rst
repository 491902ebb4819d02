Operating point with all CMFB switches open
===========================================

What we saw
-----------

The logs of the first ota_dc and ota_step runs showed that gmin stepping and
source stepping failed, so ngspice started the transient from a state it
had not solved.

Cause
-----

Both phases started at 0 V, so every CMFB switch was off at t = 0 and all
eight plates of each CMFB floated.

Fix
---

In the benches P1H starts high (its pulse begins at VDDH and falls at
22.85 ns), so that at t = 0 one set of capacitors sits on the outputs and
CMC and the other on VCMO and VBN. The operating point now converges at
every corner. An integrator deck that starts both phases low will meet the
same failure.
