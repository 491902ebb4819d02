OTA1 offset in mismatch
=======================

What we saw
-----------

The first DC record (design note on the DC records) read 1.338 % FS in
mismatch sample 1 at 0.8 FS, against dc_tracking's 1 % FS. OTA1 was the
suspect, because the floating branches carry its input offset to the
modulator's input about 2.08 times, and nothing had measured that offset.

Measuring it
------------

The bench ota1_offset holds OTA1 at integrator 1's operating point with
ideal sources: unity differential feedback keeps the summing nodes at VCMX,
and a common-mode loop around VBN stands in for the clocked CMFB, which has
no DC operating point. The summing nodes' difference is then the offset.
Its mismatch samples use signoff's fixed seeds.

With the cell as it was (pair 150u/0.3u, CMFB sink devices 10u/1u),
ota1_offset gave a sigma of 0.73 mV over its first 10 samples at typical,
and 0.71, 0.68 and 0.77 mV over 30 samples at typical, slow and fast.

To find which devices set it, we gave a copy of the kit's device fixed
threshold, current-factor and length offsets, moved one device at a time by
a known step, and scaled each step by the kit's mismatch sigma for that
device's area. The pairs' contributions at typical, as sigma of the
input-referred offset, were these:

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Threshold
     - Length
   * - input pair (M2, M3)
     - 150u/0.3u
     - 0.47 mV
     - 0.24 mV
   * - CMFB sink share (M6, M7)
     - 10u/1u
     - 0.41 mV
     - 0.04 mV
   * - top current sources (M10, M11)
     - 50u/0.5u
     - 0.22 mV
     - 0.10 mV
   * - fixed sinks (M4, M5)
     - 200u/3u
     - 0.19 mV
     - 0.04 mV
   * - cascodes (M8, M9, M12, M13)
     - 100u/1.5u, 200u/0.5u
     - below 0.03 mV
     - below 0.01 mV

They add up to 0.74 mV, which agrees with the 10 samples. Current-factor
mismatch stays below 0.06 mV for every pair. Two things were not expected.
The CMFB's share of the sink is the second largest source, because its
fingers are small (10 um2 per side, nMOS). The kit's length mismatch is a
fixed 2 nm per device whatever its area, so the pair's 0.24 mV does not
fall with width, only with a longer device or one deeper in weak inversion.

Sample 1 again
--------------

A sample's seed draws each device's mismatch in the order of the expanded
netlist, so the comparators' input filters and the dacphase cells, which
came in after the first record, gave every device after them new draws. Today's sample 1 is a
different die from the one that read 1.338 % FS. On today's netlist, before
any resizing, ``signoff sim records/dc_records.toml mod_dc --corner typical
--at vin_fs=0.8 --samples 2 -j 1`` read 0.114 % FS in sample 1, 0.019 % FS
in sample 2 and 0.171 % FS without mismatch. signoff sim takes two samples
at least, so sample 2 came along.

We also cut OTA1 loose in a copy of that sample-1 deck, into the bench's
ideal feedback, which keeps every device's draw. It read -0.54 mV, or about
0.19 % FS at the input. The old 1.338 % FS would have needed about 3.4 mV,
nearly five sigma of this OTA, so OTA1 alone was probably not its cause.
That netlist was not run again.

Fix
---

OTA2's cell stays as it was, and integrator 1 now uses its own cell, ota1,
with two changes:

- the input pair goes from 150u/0.3u to 250u/0.3u (25 fingers)
- the CMFB sink devices go from 10u/1u to 15u/2u (five 3u/2u fingers), three
  times the gate area

The CMFB turns any gap between the CMC level that the sink devices need and
VBN into an output common-mode error of the same size. At 20u/2u that gap
was -37 mV at typical (the longer device has a lower threshold). At 15u/2u
it stays within -10 to +13 mV over the three corners, against -5 to 0 mV
before, in a static estimate with the same ideal loop. The gate load on
CMC rises from about 0.5 pF to 1.5 pF (design note on CMC loaded by the long
sinks), and ota_step shows OTA1's common-mode kick settling without
overshoot at every corner.

The top current sources were left at 50u/0.5u. At 100u/1u they would carry
16 % more current at ss and 125 C, because VBP comes from 0.5 um bias
fingers and the kit's threshold falls with length, and the static estimate
of the gain at rest at ss, 1.08 V and 125 C fell to 48.2 dB.

The project's own row ota1_offset (3 sigma about the mean, 30 samples at
each corner, at most 1.9 mV) now guards these sizes. Through the 2.08 of the
floating branches 1.9 mV becomes 4 mV at the input. With the 0.2 % FS
(1.2 mV) that the loop reads without mismatch, that stays inside
dc_tracking's 6 mV.

Attempts
--------

Every figure below is from the schematic netlists, with integrator 1's DAC
array extracted in int1_settle. ota1_offset gives sigma over 30 samples at
typical, slow and fast, and its last column is the row's figure.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ota1_offset sigma (mV)
     - 3 sigma, worst (mV)
     - int1_settle, slow at 125 C
   * - as it was, pair 150u/0.3u, CMFB sink 10u/1u
     - 0.712, 0.681, 0.770
     - 2.34 at fast, missed
     - 18.9 ns (clean-clone CI run)
   * - pair 200u/0.3u, CMFB sink 15u/2u
     - 0.539, 0.509, 0.617
     - 1.94 at fast, missed
     - 17.6 ns
   * - pair 250u/0.3u, CMFB sink 15u/2u (kept)
     - 0.496, 0.448, 0.590
     - 1.76 at fast
     - 14.9 ns

The kept sizes give these figures on the other rows. The earlier figures
are the clean-clone CI run in the README.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before
     - After
   * - ota_dc gain_db (worst of both OTAs)
     - typical, slow, fast
     - 53.8, 53.6, 52.2 dB
     - 54.4, 54.9, 52.8 dB
   * - ota_dc gain_pos_db (OTA1 at +0.21 V)
     - typical, slow, fast
     - not run
     - 55.1, 55.0, 53.2 dB
   * - ota_step overshoot_pct
     - typical, slow, fast
     - 0.10, 0.10, 0.09 %
     - 0.096, 0.096, 0.094 %
   * - int1_settle settle_ns at -40 / 125 C
     - typical
     - 9.6 / 13.5 ns
     - 10.0 / 14.7 ns
   * - int1_settle settle_ns at -40 / 125 C
     - slow
     - 13.4 / 18.9 ns
     - 11.2 / 14.9 ns
   * - int1_settle settle_ns at -40 / 125 C
     - fast
     - 8.3 / 12.1 ns
     - 8.5 / 13.0 ns

OTA2's gain is now the ota_gain row's worst value at every corner.

Status
------

Fixed. With ota1, mod_dc at 0.8 FS and typical read 0.082, 0.145 and
0.013 % FS in mismatch samples 1 to 3, and 0.107 % FS without mismatch, at
1.486 mW (design note on the DC records). ota1_offset holds 1.9 mV at
3 sigma with 0.14 mV to spare at fast, its worst corner. The
crossings of the ranges have not been run again on ota1, apart from ota_dc
at fast_hot_low_3v0 (design note on the swing at slow and 125 C) and
ota_step there (0.106 %, OTA2's kick). int1_settle at fast_wcs_3v0 stopped
with an unknown subcircuit, because records/crossings.toml does not list
the dacphase cell among its cells, so int1_settle and int1_start cannot run
at the crossings until it does.
