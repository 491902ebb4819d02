Kickback sets the outer thresholds
==================================

What we saw
-----------

The threshold of comparator 5 (0.25 V) depends on what drives its signal
pair. Scratch runs of the final cell at typical, without mismatch, with the
real ladder on TP and TN and different sources on VP and VN:

.. list-table::
   :header-rows: 1

   * - Source on VP and VN
     - Offset
   * - ideal, with TP and TN also through ideal followers
     - -9.3 mV
   * - 1 kohm, 600 fF to ground
     - -10.8 mV
   * - 7.5 kohm, 600 fF (same as a ladder tap, used by comp_offset)
     - -8.1 mV
   * - 1 kohm, 100 fF
     - +75 mV
   * - 7.2 kohm, 50 fF
     - beyond +100 mV

Most of the -9 mV with ideal sources comes from the 5 mV common-mode error
of the signal pair. At the trip point the devices at 0.73 V carry far more
current than those at 0.48 V, so the error does not cancel between the two
pairs, and it can reach twice its own size in VP - VN.

Cause
-----

While the strobe is low the tail node T floats up to about 0.6 V. When the
tail switch turns on, T falls to ground in about 100 ps and every input
device takes channel charge from its gate source. At the k = 5 trip point
the VP and TP devices sit at the same gate voltage and take the same charge,
and so do VN and TN, so the kick cancels only if VP and TP (and VN and TN)
see the same source impedance during the decision. A ladder tap holds
600 fF, so a signal source with much less capacitance dips further and the
threshold moves. In the bench the kick on VP is -59/+29 mV and on TP5
-52/+35 mV at typical, and both recover to within 0.3 mV before the next
strobe.

What we tried
-------------

We isolated the four input gates with transmission gates, open during the
strobe, and a hold capacitor on each gate. The threshold then no longer
depended on the source (+1.3 mV for an ideal source and for 7.2 kohm with
50 fF). It failed at the slow corner: an lv transmission gate of 1u/0.13u
devices measures 59 kohm at 0.5 V and 183 kohm at 0.55 V at ss, 1.08 V,
-40 C, so the hold nodes of the 0.48 V inputs took about 100 ns to follow a
step, kept a memory of earlier decisions, and 6 of 24 slow samples of the
ramp bench found no trip point. Hold capacitors large enough for speed
(200 fF per gate) would also have loaded each output of the second
integrator with about 1.5 pF. We went back to the plain StrongARM.

Status
------

Open. comp_offset feeds the signal pair through the same impedance as a tap,
so its sigma measures mismatch only, and the threshold bench of the model
must measure the outer thresholds with the second integrator itself. Each
output of the second integrator carries six input gates of 8 um2 and takes
their kicks together. Smaller input devices (4 um2 would halve the kick and
raise sigma to an estimated 5 to 6 mV) or a preamplifier are the options if
that kick or the threshold shift proves too large.
