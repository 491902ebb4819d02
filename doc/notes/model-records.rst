Model records
=============

``make model-records`` runs records/model_records.toml outside CI: the model
bench's block runs at each corner without mismatch, then the noise-free
model's mean-code error before correction at 39 DC inputs from -0.95 to
+0.95 FS (the mod_dc window), and the model's SNDR after correction, with
thermal noise, at 13 tone levels from -80 to 0 dBFS (330.2 kHz, 65536
points, Hann window). The dynamic range is the SNDR at -60 dBFS plus 60 dB.

The run of 2026-12-21 at 23:34 UTC (signoff sim, two runs at a time, the
model fed from the schematic cells with integrator 1's array extracted,
after the DAC deck, threshold servo and six-unit sweep changes of that
evening) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst DC error, -0.95 to +0.95 FS
     - SNDR at -3 dBFS
     - Dynamic range
   * - typical
     - +0.240 % FS
     - 65.22 dB
     - 68.54 dB
   * - slow
     - -0.240 % FS
     - 65.98 dB
     - 69.22 dB
   * - fast
     - -0.272 % FS
     - 63.78 dB
     - 67.59 dB

At typical the SNDR peaks at 66.20 dB at -2 dBFS and falls to 64.45 dB at
-1 dBFS and 43.66 dB at 0 dBFS, where the loop overloads. An earlier run of
the records, made before those changes (the DAC units rounded by the charge
deck's operating point, the first servo), read 69.3 to 69.7 dB of dynamic
range and 0.272 to 0.335 % FS. The records are not judged by any row.
