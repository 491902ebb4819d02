DC records outside CI
=====================

``make dc-records`` runs mod_dc where CI does not: at 0.8 FS in three
mismatch samples at typical, and at +0.95 and -0.95 FS at slow. The first
table comes from one such run on the schematic with integrator 1's DAC array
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

The first record's sample 1 read 1.2 % FS below its run without mismatch,
about 7 mV at the input. signoff draws mismatch in the order of the
expanded netlist, so the comparators' input filters and the dacphase cells
gave every later device a new draw, and today's sample 1 is another die.
OTA1's offset has since been measured and sized (design note on OTA1's
offset in mismatch), and its own cell, ota1, now has a wider input pair and
larger CMFB sink devices. The DAC and input units move the mean code by far
less (0.1 % of a unit each gives a few hundredths of a percent of full
scale).

The second table comes from ``signoff sim records/dc_records.toml mod_dc
--corner typical --at vin_fs=0.8``, first on today's netlist before ota1
(``--samples 2 -j 1``, because signoff sim takes two samples at least),
then with ota1 (``-j 2``, three samples). Both are schematic netlists with
integrator 1's DAC array extracted, at typical and 0.8 FS.

.. list-table::
   :header-rows: 1

   * - Run
     - Before ota1
     - With ota1
   * - no mismatch
     - 0.79829 FS, 0.171 % FS
     - 0.79893 FS, 0.107 % FS
   * - sample 1
     - 0.80114 FS, 0.114 % FS
     - 0.80082 FS, 0.082 % FS
   * - sample 2
     - 0.80019 FS, 0.019 % FS
     - 0.80145 FS, 0.145 % FS
   * - sample 3
     - not run
     - 0.79987 FS, 0.013 % FS
   * - power (no mismatch)
     - 1.484 mW
     - 1.486 mW

The dc_tracking limit of 1 % FS holds in every sample, with at least 0.85 % FS
to spare.

Near full scale
---------------

At slow both points near full scale read within 0.34 % FS in the first
record, so the window of mod_dc and OTA1's swing hold to 0.95 FS there. With
ota1, ``signoff sim signoff/dsadc.toml mod_dc --corner slow --at
vin_fs=0.95,-0.95 -j 2`` read 0.94602 FS (0.398 % FS) and -0.94760 FS
(0.240 % FS), at 1.29 mW. The datasheet will state +-0.95 FS as the range
that was run.
