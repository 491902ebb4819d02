Readings of off-centre pairs
============================

What we saw
-----------

The logic bench (``make logic-bench``, dsadc_ctrl around the real-number
model) reads every unit against its neighbour over seeded unit errors of
0.1 % sigma and input offsets up to 1 % FS. With the reset sequence as the
test mode first had it, only the pair of units 2 and 3 read well. Every other
pair missed the known errors by about 1 % of a unit. The table gives 60
single readings of each pair with two chop states, taken with the bench's
draws before HOLD existed:

.. list-table::
   :header-rows: 1

   * - Unit against reference
     - Miss, rms
     - Miss, worst
   * - 2 against 3
     - 0.027 %
     - 0.058 %
   * - 0 against 1, 1 against 2, 3 against 4, 2 against 1
     - 0.60 to 0.63 %
     - 1.06 to 1.09 %
   * - 4 against 5, 5 against 0, 0 against 5
     - 1.06 to 1.21 %
     - 2.09 to 2.10 %

The transistor test-mode bench reads units 2 and 3 only, so it could not
show this.

Cause
-----

While TEST_RESET holds both integrators at zero, the free units still follow
their comparators. The quantizer then sees only the direct b3 branch of the
code that the DAC holds, and for most pairs that loop has no fixed point. For
units 4 and 5, for example, the free units are 0 to 3. Two of them high put
the quantizer input at zero, which sets three of them, which pulls the input
down to a quarter of λ below zero, which sets two again. The code on which
the reset releases the loop then depends on where the previous state left
it, and it differs between the two chop states. Through the bilinear DAC the
last held code enters the first free half-period, but it is not counted in
the window. The misses come in steps of about 1.03 % of a unit, close to
1/96. For units 2 and 3 the free units are 0, 1, 4 and 5, and two of them
high is a fixed point, so both chop states start alike.

Fix
---

The HOLD bit of CTRL forces the free units too while the integrators are
held at zero, with the two lowest free units high and the other two low.
Every chop state then starts from the same DAC code. For units 2 and 3 this
is exactly the code the comparators settled on before. With HOLD set, 700
readings in the logic bench (100 sweeps of six, 20 of them with four chop
states, and 100 single readings of random pairs) miss by 0.013 % of a unit
rms and 0.060 % at worst, and the closure of the six readings stays within
0.064 % of a unit. The same bench records a sweep of ten draws without HOLD,
which misses by up to 2.1 %.

HOLD resets to 0, and with HOLD clear the logic drives FORCE_EN and
FORCE_VAL exactly as the register map before HOLD did. ``make
logic-lockstep`` runs the transistor bench's tester with HOLD clear against
the logic of that map, clock by clock, and finds no difference on any output.

On transistors
--------------

The transistor test-mode bench (testmode, the row testmode_reading) now
reads unit 4 against unit 5 with HOLD set, which is one of the pairs that
missed without HOLD and the path that a production tester takes. Its tester
writes CTRL = 0x1b1 (TEST_MODE, UNIT 4, REF 5, HOLD), waits 12 clocks and
starts one reading. The charge bench integrates the current of the
virtual-ground switches of units 4 and 5 (extracted devices x64, x13, x163,
x189 and x123, x12, x162, x188, see the design note on the transistor sweep
for how they were found), and the forced-code check compares units 4 and 5
against FORCE_VAL wherever FORCE_EN is set.

Each corner was run with ``signoff sim signoff/dsadc.toml testmode --corner
CORNER --samples 2`` on 2026-12-22, on the schematic with integrator 1's
array extracted. Readings come in steps of 1/4656 of a unit (0.0215 %).

.. list-table:: Unit 4 against unit 5 with HOLD set, % of a unit (limit 0.2 % miss)
   :header-rows: 1

   * - Corner, start
     - Sample 1: reading, charge, miss
     - Sample 2: reading, charge, miss
   * - typical, 04:36 UTC
     - 0.1933, 0.1741, 0.0192
     - 0.0215, 0.0248, 0.0034
   * - slow, 04:54 UTC
     - 0.1718, 0.1133, 0.0586
     - 0.0215, 0.1132, 0.0917
   * - fast, 05:15 UTC
     - 0.1503, 0.1706, 0.0202
     - -0.0215, 0.0186, 0.0401

Every run met the row, and the forced-code check counted no difference in
any of the 208 forced half-periods of each run.

At slow the two samples' charge benches agree to 0.0001 %, where the
readings differ by 0.15 % and typical and fast see the two samples' charges
0.15 % apart, as the readings do. At slow both units' charges move by the
same 5.6 fC between the samples, so in these two draws the mismatch reaches
units 4 and 5 alike. Sample 2's miss of 0.092 % is larger than the 0.060 %
worst of the logic bench's model readings. We have not found where the
other 0.03 % comes from, and no run has looked at it on its own.

.. list-table:: Cost of a testmode run (ngspice rusage, one thread each, beside up to seven other simulations)
   :header-rows: 1

   * - Run
     - trantime
     - traniter
     - tranpoints
     - accept
     - rejected
   * - typical, sample 1 / 2
     - 918 / 902 s
     - 167012 / 164904
     - 41745 / 41261
     - 35352 / 35090
     - 6393 / 6171
   * - slow, sample 1 / 2
     - 1003 / 979 s
     - 162873 / 163582
     - 40080 / 39792
     - 33739 / 33584
     - 6341 / 6208
   * - fast, sample 1 / 2
     - 1055 / 1016 s
     - 161908 / 160377
     - 40832 / 40475
     - 34988 / 34659
     - 5844 / 5816
   * - typical, sample 1 / 2, unit 2 against 3 with HOLD clear
     - 1136 / 997 s
     - 163007 / 162681
     - 41140 / 40881
     - 34921 / 34761
     - 6219 / 6120

The last line is the bench as it was before the change, run at 05:36 UTC from
a copy of the previous commit (reading, charge and miss 0.1718, 0.1926,
0.0208 % and -0.0859, -0.0819, 0.0040 %). Against it the new pair takes 1 to
3 % more Newton iterations and 1 to 2 % more time points, and the transient
times differ mostly with the machine's load.

Status
------

Met in the model and, for units 4 and 5 with HOLD set, on transistors at
every corner in both samples. The other pairs have run on transistors only
in the sweep outside CI (design note on the transistor sweep). The source of
the 0.03 % of slow sample 2's miss beyond the model's scatter is open.
