Threshold ladder
================

The ladder is a string of eight rppd resistors, 1 um wide, between VREFP and
VREFN. Counted in units of 25 mV from VREFP down, the segments are 7, 2, 2,
1, 1, 2, 2 and 7 units. The seven-unit and two-unit segments are single
resistors (43.1 um and 12.1 um) rather than chains of unit resistors, to keep
the instance count down. Because of the contact resistance at both ends of
each resistor, the lengths are not in the ratio of the units; they were
trimmed in simulation until every tap landed within 0.2 mV of its nominal
voltage.

Each tap has a 20 x 20 um cap_cmim (about 0.6 pF) to VSS. It holds the tap
against the part of the kickback of its two comparators that passes their
13 kohm input resistors. Each tap line also carries 10 fF of estimated wire
to the comparator column.

Tap voltages from the operating point with ideal 0.9 V and 0.3 V references:

.. list-table::
   :header-rows: 1

   * - Tap
     - Nominal
     - typical
     - slow
     - fast
   * - TP5
     - 0.725 V
     - 0.72485 V
     - 0.72482 V
     - 0.72483 V
   * - TP3
     - 0.675 V
     - 0.67489 V
     - 0.67486 V
     - 0.67487 V
   * - TP1
     - 0.625 V
     - 0.62493 V
     - 0.62491 V
     - 0.62492 V
   * - VMID
     - 0.600 V
     - 0.60000 V
     - 0.60000 V
     - 0.60000 V
   * - Current from VREFP
     - at most 20 uA
     - 16.4 uA
     - 15.2 uA
     - 17.8 uA

TM1, TM3 and TM5 mirror TP1, TP3 and TP5 about VMID. The source
resistance is about 7.6 kohm at TP5 and TM5 and 9.1 kohm at VMID. VMID also
sets the output common mode of the second integrator through its CMFB.
