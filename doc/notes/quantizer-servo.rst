Quantizer bench with a threshold servo
======================================

The quantizer bench (benches/quantizer.sp, row effective_thresholds) sweeps
OUT2 through each design threshold in 5 mV steps over 51 half-periods, with
the outer thresholds last. We tried to cut it to about a third of the strobes
with the servo of the model's threshold run, and withdrew it because its
figure then depended on how far OUT2's common mode had settled from the
bench's start.

What was tried
--------------

Integrator 2 ran as the modulator has it (OTA2, its CMFB, sampler2, dacphase,
dac_array2 and intreset), with X1 held at VCMO and the DAC code at zero. A
bench source moved OUT2 through 50 fF of MIM on each of integrator 2's summing
nodes. The servo's control lines are those of benches/threshold_servo.inc,
which the model's threshold deck (benches/model_threshold.sp) still includes:
after each strobe the transient stops, the servo reads the comparator under
test and OUT2 0.1 ns before the strobe, and moves OUT2 by a step towards the
threshold, or to the middle of the bracket once the decision has flipped. The
bench used 3 mV steps, a 5 mV bracket and at most 18 strobes a comparator, and
took the comparators from 0 up, so that OUT2 jumped by about 100 mV between
thresholds. Taking the inner thresholds first needed jumps of up to 510 mV,
after which OUT2 crept on by up to 8 mV and the outer thresholds came out
about 10 mV wider at slow.

Results
-------

signoff sim, schematic, no mismatch, 22 December 2026. Thresholds in mV:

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
   * - fast, servo
     - -260.40
     - -156.06
     - -49.73
     - 50.31
     - 153.10
     - 255.65
     - 10.40
     - 20
     - not timed

CPU time is the user time of the whole signoff sim run (/usr/bin/time). At
typical and slow the decisions of the two benches agree within 0.76 and
1.61 mV where their brackets overlap. The printed figures differ by more,
because each is the middle of a bracket 3 to 5 mV wide.

At fast the servo read comparator 0 at -260.4 mV, which misses the row's
10 mV. It located comparator 0 over strobes 0 to 5, while OUT2's common mode
sat 14 to 18 mV below 0.6 V and VMID rose from 0.600 to 0.605 V. With up to
2 mV of outer threshold per millivolt of common-mode difference, that
accounts for the miss. The sweep takes the outer thresholds over strobes 26
to 48, when OUT2's common mode has come within a few millivolts, and read
5.0 mV at fast in the clean-clone CI run of 22:18 UTC.

Cause and fix
-------------

OTA2's CMFB heals about 6 % of a common-mode error a half-period, so a bench
that reads the outer thresholds within the first ten strobes reads them
through the start error. The figure then depends on the bench's start and
not only on the quantizer. The quantizer bench keeps its 5 mV sweep with the
outer thresholds last until the CMFB settles from any start within a few
half-periods. The servo bench can return then, and its cost (about 70 s of
one core against 163 s) is the saving. The model's threshold run keeps the
servo, with the same start error at its first comparators, which the open
item outer_thresholds records.
