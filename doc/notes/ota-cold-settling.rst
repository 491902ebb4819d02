OTA1 settling in the cold
=========================

Design
------

The first integrator settles after its largest transfer by slewing for most
of the half-period, so its settling time follows OTA1's tail current and not
its gm. With the constant-gm bias the tail current fell to 117 uA at ss and
-40 C, and int1_settle took 27.1 ns there against 20 ns. Across the first
cut's runs the settling time was close to 3200 ns uA divided by the tail
current.

We replaced the bias core with a threshold-referenced loop (see Bias current
spread over corners). The unit finger now carries 11.9 to 17.5 uA at every
corner and temperature instead of 6.1 to 20.9 uA, so OTA1's tail is 234 to
353 uA. The OTA keeps its sizes except for the CMFB share of the sinks,
which is now five 2u/1u fingers per side (see Replica cascode headroom).

Attempts
--------

Every figure comes from the project benches, at the sign-off corners and at
both temperatures of the int1_settling row.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
     - Kept
   * - First cut, constant-gm core
     - int1_settle 27.1 ns at slow and -40 C, tail 117 uA there. ota_dc
       54.5, 56.5 and 50.9 dB at typical, slow and fast.
     - no
   * - Threshold-referenced current added to the constant-gm core
       (R1 of 50, 100 and 200 um)
     - The unit current spread (ff 125 C over ss -40 C) fell from 3.4 to
       between 1.7 and 2.6, but the core's mirror error stayed and the unit
       rose to 13 to 22 uA at typical. Only swept in an operating-point
       deck.
     - no
   * - Threshold-referenced loop alone, R1 of 50 um, CMC fingers unchanged
       (10 x 2u/1u)
     - int1_settle 11.6 and 15.1 ns at slow, 9.3 and 13.5 ns at typical,
       7.9 and 12.0 ns at fast (-40 and 125 C). ota_dc 53.7, 53.7 and
       52.0 dB. OTA2 common-mode error -9.5 mV at fast.
     - bias only
   * - CMC fingers 5 x 2u/2u, replica one such finger
     - OTA2 common-mode error within 0.4 mV, but ota_dc fell to 52.8 dB at
       typical, 51.9 dB at slow and 42.1 dB at slow and 125 C.
     - no
   * - CMC fingers 5 x 2u/1u, replica one such finger
     - See the table below.
     - yes
   * - Wider OTA (24-unit tail, 18 input fingers, 12 nMOS cascode fingers)
       on a smaller unit (R1 of 70 um, 8.9 uA at ss 125 C)
     - int1_settle 12.6 and 17.3 ns at slow, with a 0.5 % overshoot at
       125 C. ota_dc 52.5 dB at fast and 46.4 dB at slow and 125 C. OTA2
       common-mode error -6.3 mV at fast.
     - no
   * - Source follower from the replica output to VBN, 10 x 2u/1u CMC
       fingers
     - CMC and VBN agree within 1.6 mV at the operating point, but the
       OTA2 common-mode error in ota_dc is +4.3 to +4.8 mV.
     - no
   * - pMOS cascodes 0.3 um long, or 15 nMOS cascode fingers, for the swing
       at slow and 125 C
     - 44.2 and 44.0 dB at slow and 125 C against 44.1 dB, and -8.4 mV of
       OTA2 common-mode error with the wider cascodes.
     - no

Result
------

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - int1_settle settle_ns at -40 C
     - 9.4
     - 11.5
     - 8.0
   * - int1_settle settle_ns at 125 C
     - 13.5
     - 15.8
     - 12.0
   * - ota_dc gain_db
     - 53.8
     - 53.6
     - 52.2
   * - ota_dc ota2_cm_error_mv
     - -0.6
     - -0.2
     - -3.9
   * - ota_step overshoot_pct
     - 0.10
     - 0.10
     - 0.09
   * - bias_start error_pct
     - 0
     - 0
     - 0
   * - OTA1 tail current (uA)
     - 295
     - 288
     - 276
   * - Unit finger current (uA)
     - 14.8
     - 15.1
     - 13.6

At typical OTA1 draws 446 uA (0.53 mW, against 0.37 mW before) and the bias
cell 113 uA (0.14 mW). The lowest tail current is now at ss and 125 C
(234 uA), and that is where int1_settle is slowest.

Remaining settling
------------------

At slow and 125 C the output still slews for about 12 ns. The slewing is
one-sided, because the branch current is a quarter of the tail, so X1's
common mode drops by about 35 mV and the CMFB brings it back over the next
few nanoseconds. The last millivolt of the differential error follows that
recovery, which costs about 2 ns at the 0.1 % band.
