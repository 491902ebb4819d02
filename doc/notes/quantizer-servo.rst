Quantizer bench with a threshold servo
======================================

The quantizer bench (benches/quantizer.sp, row effective_thresholds) runs
integrator 2 as the modulator has it (OTA2, its CMFB, sampler2, dacphase,
dac_array2 and intreset) with the bias cell, clkgen and the level shifters,
and drives the ladder and all six comparators at clkgen's strobe. X1 is held
at VCMO and the DAC code at zero (three units up). A bench source moves OUT2
through 50 fF of MIM on each of integrator 2's summing nodes, which the deck
names as inner nodes of xint2, so no cell is copied into the bench.

That source is the same servo as in the model's threshold run. Its control
lines sit in benches/threshold_servo.inc, which both decks include inside
their .control section, and each deck sets its own values:

.. list-table::
   :header-rows: 1

   * - Setting
     - model_threshold.sp
     - quantizer.sp
   * - order of the comparators
     - 0 to 5
     - 0 to 5
   * - step
     - 12 mV
     - 3 mV
   * - bracket at which a comparator is done
     - 8 mV
     - 5 mV
   * - strobes a comparator, at most
     - 12 (reach 132 mV)
     - 18 (reach 51 mV)
   * - OUT2 per volt of drive
     - 2.5 (750 fF into Cint2)
     - 0.1575 (read at typical)
   * - OUT2 lost a half-period
     - 0
     - 0.47 % (through sampler2)

After each strobe the transient stops, the servo reads the comparator under
test and OUT2 0.1 ns before the strobe, and moves OUT2 by a step towards the
threshold, or to the middle of the bracket once the decision has flipped. The
settings live in ngspice's constants plot, because the transient opens a
plot of its own in which vectors of the earlier plots are not found.

Each threshold is then read as before, over all strobes but the first: the
middle of the gap between the highest OUT2 read as 0 and the lowest read as
1. A comparator that read the same value at every strobe, or whose gap is
wider than a servo step and 3 mV of landing error, has not been located. The
deck then prints which one, leaves out its figures and threshold_error_mv,
and ends ngspice with exit code 1, where the sweep used to report the end of
its window as a bound. With at most one strobe a comparator (a scratch edit
of the deck, signoff sim at typical) every comparator went unlocated, and
signoff reported the row as not measured, with ngspice's exit code 1.

Jumps between thresholds
------------------------

The servo goes from comparator 0 up, so OUT2 jumps by about 100 mV from one
threshold to the next. A first version took the inner thresholds first, as
the sweep did, and jumped by up to 510 mV to reach the outer ones. OUT2 then
crept on by up to 8 mV over the next two strobes, and at slow the outer
thresholds came out at -258.6 and 259.1 mV, against -249.0 and 254.1 mV with
100 mV jumps (signoff sim). That version also started CMC from its own level
13 ns into the run, and at typical its six thresholds came within 2.2 mV of
those below.

With ideal 50 fF capacitors for the drive, OUT2 moved by 0.158 of the drive
at typical and 0.146 at slow, because the MIM Cint2 moves with the corner (cap_wcs at slow) and
the ideal capacitors do not. With MIM on both sides the first strobe at each
new threshold lands within 1.1 mV of the design value at typical and 1.8 mV
at slow.

Results
-------

signoff sim of the quantizer bench, schematic, without mismatch, 22 December
2026, one thread each and two runs at a time. Thresholds in mV:

.. list-table::
   :header-rows: 1

   * - Run
     - comp0
     - comp1
     - comp2
     - comp3
     - comp4
     - comp5
     - Worst error
     - Strobes
     - CPU time
   * - typical, 5 mV sweep
     - -250.85
     - -153.84
     - -52.29
     - 49.94
     - 152.40
     - 249.73
     - 3.84
     - 51
     - 163 s
   * - typical, servo
     - -255.06
     - -155.10
     - -46.64
     - 53.35
     - 153.44
     - 253.51
     - 5.10
     - 16
     - 71 s
   * - slow, 5 mV sweep
     - -250.73
     - -153.78
     - -52.50
     - 49.76
     - 152.68
     - 250.22
     - 3.78
     - 51
     - 164 s
   * - slow, servo
     - -248.97
     - -155.34
     - -46.22
     - 53.76
     - 153.91
     - 254.06
     - 5.33
     - 15
     - 69 s

CPU time is the user time of the whole signoff sim run (/usr/bin/time). The
other figures of the servo runs: out2_cm_kick_mv 46.7 and 20.1, vmid_kick_mv
7.28 and 3.47, decision_ns 0.417 and 0.655 at typical and slow, against
47.0 and 20.5, 7.38 and 3.49, and (typical) 0.436 of the sweep.

Both methods give a threshold as the middle of a bracket 3 to 5 mV wide, so
two figures for the same comparator can lie up to about 5 mV apart while the
decisions agree. We compared the decisions themselves: the sweep deck was run
again with a line per strobe (scratch copy, typical), and its brackets set
against the servo's:

.. list-table::
   :header-rows: 1

   * - Comparator
     - Sweep, last 0 and first 1 (mV)
     - Servo, last 0 and first 1 (mV)
     - Common mode below VMID, sweep / servo (mV)
   * - comp0
     - -253.29, -248.41
     - -256.68, -253.45
     - 6.1 / 8.6
   * - comp1
     - -156.27, -151.40
     - -156.69, -153.51
     - 6.7 / 9.2
   * - comp2
     - -54.73, -49.86
     - -49.10, -44.19
     - 10.0 / 8.9
   * - comp3
     - 47.50, 52.38
     - 50.98, 55.73
     - 8.4 / 8.6
   * - comp4
     - 149.96, 154.83
     - 151.03, 155.85
     - 7.2 / 8.4
   * - comp5
     - 247.29, 252.17
     - 251.07, 255.94
     - 6.3 / 8.2

Four brackets overlap. Comp0 read 1 at -253.45 mV in the servo run and 0 at
-253.29 mV in the sweep, and comp2 read 0 at -49.10 mV in the servo run and 1
at -49.86 mV in the sweep, so the two runs disagree by at most 0.16 and
0.76 mV. The common mode is that of the strobe where each decision flips.

At slow (same comparison) five brackets overlap. Comp2 read 0 at -48.46 mV in
the servo run and 1 at -50.07 mV in the sweep, 1.61 mV apart, with OUT2's
common mode 4.8 to 5.2 mV below VMID in both runs. The servo reaches comp2
with a 108 mV jump, and the comparators' gate networks (13 kohm and 200 fF,
about 3.5 ns) would still lag such a jump by about 0.5 mV at the strobe, in
the direction seen. That is an estimate, and no run has tested it.
The servo takes the outer thresholds about 2 mV further below VMID than the
sweep, which took them last, and the design note on OUT2's common mode at
the start of a run gives up to 2 mV of outer threshold per millivolt, which
fits comp0's small disagreement.

VMID itself rises by about 4.3 mV over the first ten strobes in both
benches, so OUT2's common mode sits 6 to 10 mV below VMID during both runs
while it comes closer to 0.6 V. The same sweep deck with CMC started from its
own level 13 ns into the run (OUT2's common mode then 1.2 mV below to 3.4 mV
above 0.6 V) moved comp1, comp2 and comp4 by one 5 mV step each (-148.97,
-47.46 and 147.50 mV, scratch run at typical). Which common mode the running
loop holds at the strobe has not been measured, and the row's figure
depends on it by several millivolts, so that question stays open.
