Quantizer thresholds unresolved at fast transistors with worst-case passives
============================================================================

What we saw
-----------

The quantizer bench at the crossing fast_wcs (ff, 1.32 V, 125 C, wcs) reads
threshold_error_mv = 32.05 mV at VDDH 3.0 V and 32.25 mV at 3.6 V, against
10 mV (signoff sim of records/crossings.toml, schematic). Both come from
comp4, whose threshold reads 182.05 and 182.25 mV against 150 mV. comp0 to
comp3 read within 5.2 mV.

The figure is not a measured threshold. OUT2 did not pass the two upper
thresholds far enough at this crossing. At 3.0 V, in comp4's window the highest OUT2
before a strobe was 152.5 mV, still read as 0, and the next one above it was
211.6 mV in comp5's window, read as 1. The bench then reports the middle of
152.5 to 211.6 mV. In comp5's window OUT2 rose only to 246.8 mV and was read
as 0 throughout, so comp5's threshold lies above 246.8 mV and the bench
reports that end (error 3.2 mV). At slow_bcs the same windows reached 160.8
and 258.2 mV, and every threshold was found within 4.8 mV.

Two more figures of the same runs differ from slow_bcs:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_bcs, 3.0 V
     - fast_wcs, 3.0 V
   * - OUT2 common mode against VMID before each strobe the bench uses
     - -5.3 to -1.4 mV
     - -19.5 to -12.5 mV
   * - out2_cm_kick_mv
     - 31.8
     - 56.4

Cause
-----

Not established. Each transfer moves OUT2 less at this crossing, so the
sweep's windows stop 8 to 11 mV lower than at slow_bcs, and OUT2's common
mode sits 12.5 to 19.5 mV below VMID. The bench notes that each millivolt of that
offset can move the outer thresholds by up to two, so comp4 and comp5 may
really sit high. fast_wcs also gives the bias cell's lowest current of all
crossings (design note on the crossings), which slows OTA2 and its CMFB.
That is the first thing to check.

Status
------

Open. The row effective_thresholds stays missed at fast_wcs in the crossings
record, and signoff/pending lists it under the crossings. Before the figure
can judge the design, the sweep must pass every threshold at this crossing.
