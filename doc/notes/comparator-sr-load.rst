SR latch loading the StrongARM outputs unequally
================================================

What we saw
-----------

In an early version the SR latch was a pair of NAND gates driven directly by
the StrongARM outputs OL and OR. A scratch ramp at typical (no mismatch)
read the k = 5 trip point at 0.41 V instead of 0.25 V. Once the comparator
had decided 0 it kept deciding 0 far past the threshold, and the same held
for 1.

Cause
-----

A NAND input whose series partner is on sees the full channel under its
gate, while one whose partner is off sees much less. The latch state
therefore loaded OL and OR unequally, by a sizable part of their 6 to 8 fF,
and the output that had lost the last decision discharged more slowly in the
next one. The latch fed its own state back into the decision.

Fix
---

OL and OR now drive two equal inverters, and the SR latch is made of NOR
gates behind them. Both inverters sit in the same state during reset
whatever the latch holds, so the StrongARM sees the same load on both
sides. The same ramp then read the trip point at 0.255 V.
