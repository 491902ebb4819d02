OUT2 common mode at the start of a run
======================================

What we saw
-----------

The first runs of the quantizer bench started CMC of integrator 2 at 0.36 V,
as mod_dc does. OUT2's common mode at the strobe then sat 96 mV above VMID at
the start of the sweep at typical and still 4 to 30 mV above it after 50
half-periods, and the six thresholds came out scattered by up to 88 mV, in a
pattern that followed the common-mode error rather than the comparators.

Cause
-----

The CMFB refreshes its 150 fF capacitors from 10 fF switched capacitors, so a
wrong charge heals by only about 5 % a half-period. The comparator is very
sensitive to a common-mode difference between its signal pair (OUT2) and its
threshold pair (the taps, centred on VMID). At the outer thresholds only the
devices at the higher gate voltage carry much current, and during the
decision the kick pulls the gates towards weak inversion, so each millivolt
of difference moves an outer threshold by up to about two.

Fix
---

The quantizer bench starts CMC at the bias cell's VBN, taken from an
operating point before the transient, which is close to where the CMFB
leaves it. OUT2's common mode then starts within 6 mV of VMID at slow and
typical and about 20 mV low at fast, and it is within 7 mV after 50
half-periods at every corner. The sweep also takes the outer thresholds last,
when the common mode has had longest to settle.

mod_dc still starts CMC at 0.36 V. Its 32 settling half-periods remove most
of that error before the mean is taken, but the common mode is not settled
at the first strobes, and the whole-loop threshold check in the note
"Kickback sets the loop's thresholds" therefore uses only the later
half-periods. The static common-mode error of the CMFB (about 4 mV low at
fast, from the decay in the quantizer bench) is part of every threshold
figure.
