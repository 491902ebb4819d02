Operating point with floating plates
====================================

What we saw
-----------

The first drafts of int1_settle started in the gap before phase 1 and set
X1P, X1N, S1P and S1N with ``.ic``. With a one-pole stand-in for the OTA,
the integrator settled in 14 ns at typical but took 27 to 30 ns at ss and
-40 C. The summing nodes sat at 0.48 V instead of VCMX (0.3 V) for the whole
run. There the lv virtual-ground switches, with their gates at 1.08 V, have
only about 0.05 V of overdrive at ss and -40 C, and the error decayed with
their time constant and not with the OTA's.

Cause
-----

The operating point did not converge. The log showed that gmin stepping and
source stepping both failed, and the transient then started from a state in
which the ``.ic`` values did not hold (S1P at 0.49 V, X1 off by 16 mV). The
nodes that no operating point can solve are in the load: the set of sampler2
that transfers keeps its two plates a shorted to each other and to nothing
else. Without the load the operating point converged.

A wrong start of the summing nodes' common mode also heals slowly. The two
150 fF common-mode caps correct it by about 4 % per clock period, because
each summing node carries about 3.7 pF (Cint1 and the input and DAC caps), so
about 25 periods (1.25 us) pass before it is back at VCMX. For the same
reason the summing nodes follow any error in the start of X1's common mode
through Cint1, by about 0.7 V per volt. With the kit OTA, CMFB and bias, X1
started at 0.55 V while the bias cell gave VCMO = 0.68 V, and S1 settled at
0.47 V.

Fix
---

The bench now starts inside phase 1 of its first half-period, with both P1E
and P1 high, so that at the operating point every plate b of the first
integrator sits on a summing node, and it sets ``.option rshunt=1e12``. The
shunts leak 0.3 pA at the summing nodes, a few attocoulombs per half-period.
The control section first solves an operating point, reads VCMO, VBN and VCMX
from the bias cell, and puts them into the ``.ic`` of X1, of the CMFB's
control node and of the summing nodes (``alterparam`` and ``reset``) before
the transient. The CMFB's large caps then start with VCMO - VBN across them.

With these changes the summing nodes sit at 0.24 to 0.33 V when the measured
transfer starts, 10 to 36 mV below VCMX at every corner and temperature of the
int1_settling row.

Every deck that instantiates sampler2 and starts from an operating point
needs the same care.
