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

The clock was a pulse source, whose corners are breakpoints. At some corners
the time point before the breakpoint landed a rounding error away from it, and
ngspice took a step of about 1e-20 s. At that step the 100 pF of a reference's
bench filter becomes a conductance of 1e10 S beside shunts of 1e-12 S, the
matrix no longer solves, and ngspice names the node with the largest
capacitance.

Fix
---

mod_dc drives CLK from a behavioural source, vdd/2 (1 + tanh(100 sin(2 pi
f t))), still through 50 ohm. Its edges are 0.2 ns from 10 to 90 %, like the
pulse source's, and it has no breakpoints. With this clock and a maximum step
of 0.25 ns, mod_dc ran 96 half-periods at 0.8 FS at the typical, slow and fast
corners without a stop (signoff sim, schematic). With a maximum step of 1 ns
the same runs stopped again, at 0.137 us (slow) and 0.462 us (typical), away
from any edge, so the clock's breakpoints were not the only cause. The slow
corner's log also shows the rppd model warning that its terminal voltages pass
its vmax while Newton iterates, which points at the references' resistor
string. This is not resolved yet.

The testmode bench keeps the pulse clock without a step limit: with the
logic's events in the run, the behavioural clock stopped at the first clock
edge after reset (0.112 us), and with a 0.25 ns step limit the bench costs
8.4 s per half-period, too slow for its run time.
