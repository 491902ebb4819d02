DC records outside CI
=====================

``make dc-records`` runs mod_dc where CI does not: at 0.8 FS in three
mismatch samples at typical, and at +0.95 and -0.95 FS at slow. The figures
below come from one such run on the schematic with integrator 1's DAC array
extracted, made before the comparators' input filters and the dacphase cell
were added, so the loop's thresholds still carried the first cell's
kickback.

.. list-table::
   :header-rows: 1

   * - Run
     - Mean code
     - Error
     - Limit
   * - typical, 0.8 FS, no mismatch
     - 0.79861 FS
     - 0.139 % FS
     - 1 % FS
   * - typical, 0.8 FS, sample 1
     - 0.78662 FS
     - 1.338 % FS
     - missed
   * - typical, 0.8 FS, sample 2
     - 0.79987 FS
     - 0.013 % FS
     -
   * - typical, 0.8 FS, sample 3
     - 0.80051 FS
     - 0.051 % FS
     -
   * - slow, +0.95 FS
     - 0.94697 FS
     - 0.303 % FS
     - 1 % FS
   * - slow, -0.95 FS
     - -0.94665 FS
     - 0.335 % FS
     - 1 % FS

Mismatch
--------

Sample 1 reads 1.2 % FS below the run without mismatch, which is about
7 mV at the input. The floating branches carry OTA1's input offset to the
input about 2.08 times, so if OTA1 is the cause this sample has some 3.4 mV
of offset at its inputs. No bench has measured OTA1's offset alone yet. The DAC and input units move the mean code by far less (0.1 % of a
unit each gives a few hundredths of a percent of full scale). By area, the
largest offset sources in OTA1 are the input pair (150u/0.3u each) and the
top current sources (50u/0.5u each, whose current difference the pair must
cancel). Neither has been sized for offset yet, and the dc_tracking row
still holds only without mismatch. Larger top sources and a larger input pair
are the next step, checked against int1_settling and the swing at slow and
125 C (design note on the swing at slow and 125 C).

Near full scale
---------------

At slow both points near full scale read within 0.34 % FS, so the window of
mod_dc and OTA1's swing hold to 0.95 FS there. The datasheet will state
+-0.95 FS as the range that was run.
