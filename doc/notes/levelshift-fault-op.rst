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

The unpatched slow clkgen run also meets the singular matrix at the same
node and converges only through gmin stepping, so the bench's starting point
is marginal with or without the fault.

What we tried
-------------

In scratch copies of the failing run: rshunt 1e9 in place of 1e12, a
milder slip (MN2 drawn 4 um instead of 16 um), and .ic at 0.6 V on the
twelve floating reference plates of dac_array2's b3 branch. None of these
runs found an operating point. With the same .ic the unpatched run still
met the singular matrix at t0n_ref first and again converged only through
gmin stepping.

Status
------

Open, with its row in signoff/pending. The planted case stays as it is. The
next step is a starting point for clkgen that does not depend on gmin
stepping, for example the short-transient start that int1_settle uses.
