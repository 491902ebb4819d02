Test-mode readings of neighbour pairs
=====================================

What we saw
-----------

The plan reads each unit against its neighbour, six readings whose sum is a
closure check. When the model bench first filled the table that way, four of
the six readings missed the model's own unit errors by about 1 % of a unit,
and with all unit errors at zero the pair of units 4 and 5 still read
-1.05 %. A scratch testbench around the ideal model and dsadc_ctrl then read
every pair over 15 draws of 0.1 % unit errors. These are the worst misses,
in % of a unit:

.. list-table::
   :header-rows: 1

   * - Pairs (unit, reference)
     - Two chop states
     - Four chop states
   * - 2-3, 2-4, 2-5, 0-3, 1-3
     - 0.027 to 0.041
     - 0.023 to 0.050
   * - 0-1, 0-2, 1-2, 3-4, 3-5, 4-5, 1-5
     - 1.07 to 1.12
     - 0.53 to 1.54
   * - 0-4, 0-5, 1-4
     - 2.07 to 2.09
     - 1.03 to 1.05

Cause
-----

A reading forces two units and leaves the other four to their comparators.
When the forced pair takes units from one end of the thermometer, the free
thresholds are lopsided about zero. The loop then has to settle at a level
that sits away from where the reset leaves X2, and the incremental window
carries that start-up into each state's sum. The two chop states do not
cancel it, because both see the same lopsided set. The pair 2-3 that the
logic testbench and the testmode bench read belongs to the good set, so
neither could show it.

Fix and status
--------------

At first the model bench read five pairs that each kept unit 2 or 3
against a unit of the other half (2-3, 0-3, 1-3, 2-4 and 2-5), without the
closure check. Once the control logic had the HOLD bit (design note on the
pair hold), the model bench switched to the six-unit sweep with HOLD set: it
takes a sixth of the closure from each reading and chains them into the
table. In the nine model runs of 20:42 UTC the closure stayed within
0.086 % of a unit and the table's unit errors within 0.065 % of the model's
own, with thermal noise on during the readings. On transistors the testmode
bench now reads 4-5 with HOLD set, and one sweep with HOLD set has run at
typical without mismatch (design notes on readings of off-centre pairs and
on the transistor sweep, open item testmode_pairs).
