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

HOLD resets to 0, so the single reading that the transistor test-mode bench
starts drives FORCE_EN and FORCE_VAL exactly as before. ``make
logic-lockstep`` runs that bench's tester against the logic of the previous
register map, clock by clock, and finds no difference on any output.

Status
------

Met in the model. No transistor run has read a pair with HOLD set or a pair
other than units 2 and 3, so the figures above are from the model alone.
