Block benches at the crossings of the ranges
============================================

The sign-off corners move every range together. The slow corner is ss
transistors at 1.08 V and -40 C with worst-case passives and VDDH at 3.0 V,
and the fast corner is ff at 1.32 V and 125 C with best-case passives and
VDDH at 3.6 V. The specification asks, before the corners count as closed,
for each block's shortest bench to be run once, outside CI, where the ranges
cross instead: slow and cold, fast and hot at low supply, and each transistor
corner against the other passives' corner, each at both ends of VDDH.

The crossings are the corners of records/crossings.toml. That configuration
stands alone, because including the sign-off configuration would carry the
locked whole-modulator rows and int1_settling's temperature sweep onto every
crossing. It holds the same limits as the locked rows and the project's own
int1_startup row. records/crossings_dac.toml does the same for the drawn DAC
array alone. The design has no HBT, so hbt follows the transistors.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - VDD (V)
     - Temperature (C)
     - res, cap
     - VDDH (V)
   * - slow_cold_3v0, slow_cold_3v6
     - ss
     - 1.08
     - -40
     - wcs
     - 3.0, 3.6
   * - fast_hot_low_3v0, fast_hot_low_3v6
     - ff
     - 1.08
     - 125
     - bcs
     - 3.0, 3.6
   * - slow_bcs_3v0, slow_bcs_3v6
     - ss
     - 1.08
     - -40
     - bcs
     - 3.0, 3.6
   * - fast_wcs_3v0, fast_wcs_3v6
     - ff
     - 1.32
     - 125
     - wcs
     - 3.0, 3.6

Note that slow_cold_3v0 is the sign-off slow corner itself. It is kept so
that each pair shows what VDDH alone changes.

Running it
----------

``make crossings`` runs every bench of both configurations with
``signoff sim ... -j 2``, so no more than two ngspice runs share the
machine, each on one thread with signoff's fixed seeds. It writes one log per
bench as build/records/crossings-BENCH.log and the runs under
build/records/crossings/BENCH/. It never fails on a missed row, because the
record keeps the misses. A single case can be rerun with, for example::

   signoff sim records/crossings.toml ota_dc --corner fast_hot_low_3v0 --out build/records/ota_dc_hot

Every figure below comes from the schematic netlists with estimated wire
loads, except dac_units, which simulates integrator 1's DAC array as
extracted from its layout. int1_settle and int1_start simulate the DAC
array's schematic, as the sign-off configuration does.

Results
-------

The record was made on 2026-12-21 on a machine shared with other
simulations. Each cell gives the figure of the row at that crossing, and
every figure is met unless it says missed. The limits are those of the
sign-off rows: ota_dc gain_db at least 50 dB, ota_step overshoot_pct at most
10 %, bias_start error_pct at most 2 %, int1_settle settle_ns at most 20 ns,
int1_start cm_error_mv at most 20 mV, comp_offset offset_mv sigma at most
8 mV and dac_units unit_spread_pct at most 0.1 %.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota_dc gain_db
     - ota_step overshoot_pct
     - bias_start error_pct
     - int1_settle settle_ns
     - int1_start cm_error_mv
     - comp_offset sigma (mV)
     - dac_units unit_spread_pct
   * - slow_cold_3v0
     - 53.58
     - 0.096
     - 0
     - 11.49
     - stopped
     - 3.61
     - 0.017
   * - slow_cold_3v6
     - 53.60
     - 0.096
     - 0
     - 10.30
     - 4.37
     - as 3.0 V
     - as 3.0 V
   * - fast_hot_low_3v0
     - 43.12, missed
     - 0.106
     - 0
     - 13.83
     - 3.72
     - 5.65
     - 0.019
   * - fast_hot_low_3v6
     - 43.13, missed
     - 0.106
     - 0
     - 13.94
     - not run
     - as 3.0 V
     - as 3.0 V
   * - slow_bcs_3v0
     - 52.12
     - 0.095
     - 0
     - 7.68
     - not run
     - 3.57
     - 0.021
   * - slow_bcs_3v6
     - 52.15
     - 0.096
     - 0
     - 7.67
     - not run
     - as 3.0 V
     - as 3.0 V
   * - fast_wcs_3v0
     - 52.70
     - 0.095
     - 0
     - 15.83
     - 5.39
     - 3.81
     - 0.041
   * - fast_wcs_3v6
     - 52.74
     - 0.095
     - 0
     - 14.97
     - not run
     - as 3.0 V
     - as 3.0 V

ota_dc, ota_step and bias_start were run by ``make crossings``, which calls
``signoff sim records/crossings.toml BENCH -j 2 --out
build/records/crossings/BENCH`` for each bench. Its first version ran
int1_start fourth, and one int1_start run took 22 minutes, so that make was
stopped during int1_start's first two runs. int1_settle, comp_offset and
dac_units were then run by the same commands with ``-j 1``, next to the one
int1_start run that was left (slow_cold_3v6), and the target now runs
int1_start last. The int1_start figure at slow_cold_3v6 was read from that
run's own log (cm_error_mv = 4.3735, out_cm_error_mv = 4.6596), because the
signoff sim around it had been stopped and printed no row. Once the short
benches were done, int1_start was run with ``signoff sim
records/crossings.toml int1_start -j 1 --corner fast_hot_low_3v0 --out
build/records/crossings/int1_start_hot``, which took 17.5 minutes, and by
the same command at fast_wcs_3v0 (18 minutes, the two runs side by side).

comp_offset ran its 10 mismatch samples at the four 3.0 V crossings alone,
because the comparator and the ladder have no VDDH pin and a 3.6 V twin
would repeat the same netlist and seeds. For the same reason dac_units ran
once at each pair. The locked comparator_offset row takes 30 samples, and 10
were run here to keep the record within the hour it had. The sample offsets
lie between -20.3 and -4.3 mV, so the comparator's mean offset (about -12
mV) is about three times its sigma, but only the sigma is a row.

VDDH moves little. The pairs agree within 0.04 dB in ota_dc and 0.001 % in
ota_step, and bias_start is the same because the bias cell has no VDDH pin.
int1_settle is 0.1 to 1.2 ns faster at 3.6 V, where the hv switches have
more overdrive.

The bias cell's unit finger carries 15.2 uA at slow_cold, 11.9 uA at
fast_hot_low, 18.9 uA at slow_bcs and 10.8 uA at fast_wcs (bias_start
bias_finger_ua). Its current is a threshold over an rppd resistor, so it
falls with a high resistance and a low threshold, and fast_wcs gives the
lowest current met so far. That is why int1_settle is slowest there
(15.8 ns, against 12.0 ns at the fast corner and 125 C in CI).

The DAC units' charge follows the MIM corner (a unit moves 99.1 fC with
wcs and 81.5 fC with bcs), and their spread stays below 0.05 %. The largest,
0.041 % at fast_wcs, is close to the 0.048 % of the sign-off fast corner.

Misses
------

ota_gain at fast_hot_low (ff, 1.08 V, 125 C) is missed by about 7 dB at
both ends of VDDH. The worst case is OTA1 with its outputs at +0.21 V per
side (ota_dc gain_pos_db 43.1 dB). The same OTA gives 46.8 dB at -0.21 V
(gain_neg_db) and 51.8 dB at rest, and OTA2 gives 51.9 dB. At the sign-off
fast corner, at 1.32 V, it gives 52.2 dB.

The pattern is the one that the note "Swing at slow and 125 C" describes
for ss transistors, and the cause is very likely the same. With VCMO near
0.58 V and 0.21 V of swing, the pMOS source and cascode above the high
output and the nMOS sink and cascode below the low output run out of
saturation margin at 1.08 V and 125 C. The ff transistors do not help,
because the threshold-referenced bias gives them the same unit current as
ss at 125 C (11.9 uA). The device operating points were not inspected at
this crossing. The case is not mended here. The likely fix is the one that
note leaves open, more headroom in OTA1's output stacks at 1.08 V (all four
devices of each stack nearer weak inversion), which has not been tried.
The crossing stays a row in records/crossings.toml, and signoff/pending
lists it.

What was not run
----------------

int1_start ran at slow_cold_3v6, fast_hot_low_3v0 and fast_wcs_3v0 alone.
Its run at slow_cold_3v0 was stopped unfinished. That crossing is the
sign-off slow corner, where CI gives 4.5 mV. The other four crossings
were not run, because at 17 to 22 minutes a run they did not fit in the
time this record had. They are the first thing to run when the record is
made again. At fast_hot_low_3v0 the outputs' common mode sits 9.4 mV above
VCMO (out_cm_error_mv), against 4.7 mV at slow_cold_3v6. That figure has no
row.

The whole-modulator benches (mod_dc and testmode) were left out, as they
are too long for a record of short benches. The comparator, the quantizer,
clkgen, levelshift and int1_settle are being changed. comp_offset and
int1_settle were run as they stand now, and int1_start uses clkgen and
levelshift, so those three benches must be run again at the crossings once
the changes land. clkgen has no bench of its own yet, and the quantizer
has none apart from comp_offset, so neither has a figure here.

Time taken
----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Parallel runs
     - Wall time
   * - ota_dc
     - 8
     - 2
     - 3.4 min
   * - ota_step
     - 8
     - 2
     - 5.9 min
   * - bias_start
     - 8
     - 2
     - 0.9 min
   * - int1_start
     - 3 finished, 1 stopped
     - 2
     - 17.5 to 22 min a run
   * - int1_settle
     - 8
     - 1
     - 6.3 min
   * - comp_offset
     - 40 (4 crossings, 10 samples)
     - 1
     - 9.7 min
   * - dac_units
     - 4
     - 1
     - 5.0 min

The short benches took 46 minutes of wall time, from 01:58 to 02:44 UTC,
and the last int1_start runs went on to 03:01. The
machine was shared with other simulations throughout, so the times are
those of a loaded machine.

On the final comparator
-----------------------

The comparators' input filters, the contention-free level shifter, the
dacphase cells, OTA1's own cell and the redrawn unit
drivers of integrator 1's array all came in after the record above. The
configuration now lists dacphase and ota1, takes integrator 1's array from
its layout as the sign-off configuration does, and adds the clkgen and
quantizer benches with the project's own rows.

comp_offset ran again on the final comparator (signoff sim of
records/crossings.toml, 10 mismatch samples, -j 2, beside other
simulations). The comparator has not changed since.

.. list-table::
   :header-rows: 1

   * - Crossing
     - comp_offset sigma (mV)
     - Sample offsets (mV)
   * - slow_cold_3v0
     - 3.57
     - -19.06 to -9.06
   * - fast_hot_low_3v0
     - 5.46
     - -21.12 to -5.87
   * - slow_bcs_3v0
     - 3.53
     - -19.09 to -9.09
   * - fast_wcs_3v0
     - 3.86
     - -16.45 to -6.05

All four are met.

ota_dc, ota_step, clkgen and dac_units then ran on the design as it stands
(signoff sim, -j 2, with six testmode runs on the machine). The skew is the
latest reference-switch gate against P1H or P2H, the shifter delay the
slower edge of the level shifter, and the plate range the lowest floating
plate of units 2 and 3 and the highest against VDD.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota_dc gain_db
     - ota_step overshoot_pct
     - clkgen gap, skew (ns)
     - Shifter delay (ns)
     - Plates (V)
   * - slow_cold_3v0
     - 54.95
     - met
     - 1.19, +0.290, missed
     - 0.85
     - 0.150, +0.130
   * - slow_cold_3v6
     - 54.95
     - met
     - 1.14, +0.280, missed
     - 0.82
     - 0.151, +0.142
   * - fast_hot_low_3v0
     - 44.51, missed
     - met
     - 1.75, +0.168
     - 0.67
     - 0.119, +0.051
   * - fast_hot_low_3v6
     - 44.51, missed
     - 0.106
     - 1.72, +0.160
     - 0.63
     - 0.119, +0.052
   * - slow_bcs_3v0
     - 53.23
     - met
     - 1.19, +0.290, missed
     - 0.83
     - 0.147, +0.131
   * - slow_bcs_3v6
     - 53.24
     - met
     - 1.13, +0.281, missed
     - 0.80
     - 0.147, +0.141
   * - fast_wcs_3v0
     - 53.03
     - met
     - 1.49, +0.123
     - 0.57
     - 0.124, -0.107
   * - fast_wcs_3v6
     - 53.03
     - met
     - 1.47, +0.113
     - 0.53
     - 0.121, -0.107

ota_step's worst overshoot over the eight crossings is 0.106 % (limit
10 %). The select margin is at least 1.45 ns everywhere. ota_gain still
misses at fast_hot_low, where OTA1 at +0.21 V per side gives 44.5 dB
(design note on the swing at slow and 125 C). charge_skew misses at both
slow crossings, as at the slow sign-off corner. dac_units reads a spread
of 0.018, 0.018, 0.022 and 0.025 % (slow_cold, fast_hot_low, slow_bcs,
fast_wcs), all met.

int1_settle ran on the final cells as well (signoff sim, -j 2, extracted
array, each crossing at its own temperature): 10.99 and 10.99 ns at
slow_cold, 14.87 and 14.99 ns at fast_hot_low, 8.13 and 8.12 ns at slow_bcs,
and 15.85 and 15.32 ns at fast_wcs (3.0 and 3.6 V), all within 20 ns.

The quantizer bench had finished four crossings when that record was cut
off (signoff sim, -j 2). The other four ran afterwards with ``signoff sim
records/crossings.toml quantizer -j 1 --corner
slow_bcs_3v0,slow_bcs_3v6,fast_wcs_3v0,fast_wcs_3v6 --out
build/records/crossings/quantizer``, one run at a time beside one
other simulation of ours, in 29 minutes (6.5 to 8.3 minutes a run). The figure is the
worst of the six effective thresholds against its design value (limit
10 mV).

.. list-table::
   :header-rows: 1

   * - Crossing
     - 3.0 V (mV)
     - 3.6 V (mV)
   * - slow_cold
     - 3.78
     - 3.85
   * - fast_hot_low
     - 3.06
     - 3.09
   * - slow_bcs
     - 4.76
     - 4.79
   * - fast_wcs
     - 32.05, missed
     - 32.25, missed

At fast_wcs the 32 mV is not a measured threshold. OUT2's sweep stops short
of comp4's and comp5's thresholds there, and OUT2's common mode sits 12.5 to
19.5 mV below VMID, so comp4's threshold is only known to lie between 152.5
and 211.6 mV (design note on the quantizer thresholds at fast transistors
with worst-case passives). The miss stays open in signoff/pending.

int1_start then ran on the final cells, first at seven crossings in two
``signoff sim records/crossings.toml int1_start -j 1`` runs side by side
(``--out build/records/crossings/int1_start`` for slow_cold and
fast_hot_low, ``--out build/records/crossings/int1_start_b`` for
slow_bcs_3v0 and fast_wcs). They took 68 and 53 minutes, about 17 minutes a
run. cm_error_mv is the row (at most 20 mV). out_cm_error_mv, the outputs'
common mode against VCMO at the same time, has no row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - cm_error_mv, 3.0 V
     - cm_error_mv, 3.6 V
     - out_cm_error_mv, 3.0 V
     - out_cm_error_mv, 3.6 V
   * - slow_cold
     - 1.67
     - 1.32
     - 2.46
     - 4.72
   * - fast_hot_low
     - 2.09
     - 1.53
     - 34.71
     - 37.27
   * - slow_bcs
     - 1.34
     - 0.94
     - 6.61
     - 9.71
   * - fast_wcs
     - 4.08
     - 3.54
     - 28.68
     - 30.60

slow_bcs_3v6 ran last, by the same command with ``--corner
slow_bcs_3v6 --out build/records/crossings/int1_start_c``. int1_startup is
met at every crossing.
At both 125 C crossings the outputs' common mode still sits 29 to 37 mV
off VCMO 6 us after the ramp, against 9.4 mV at fast_hot_low_3v0 on the
earlier cells.
