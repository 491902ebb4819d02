Test-mode sweep on transistors
==============================

A production tester sets TEST_MODE and HOLD, starts the six-unit sweep and
reads back the six unit errors and CLOSURE. ``make testmode-sweep`` runs
exactly that on the whole modulator as transistors, with dsadc_ctrl
co-simulated in Icarus, through ``signoff sim records/testmode_sweep.toml
testmode_sweep --corner typical --samples 0``. It is kept out of CI because
one run takes about as long as CI itself.

The bench
---------

benches/testmode_sweep.sp is the testmode deck with the tester compiled for
the sweep (build/logic/testmode_sweep.vvp, the tester with SWEEP set). The
tester writes CTRL = 0x101 (TEST_MODE and HOLD), waits the same 12 clocks as
the single reading, writes CMD bit 1 and polls DONE. It then selects each
unit-error register in turn and puts ERROR 0 to 5 and CLOSURE on its
outputs, four clocks each, from the edge that raises its done output. The
deck reads each word two clocks into its slot, so the run lasts 12 + 624 +
28 clocks (33.6 us).

Reading k is unit k against unit k + 1, and unit 5 against unit 0, as the
logic pairs them. Its two chop states start at the 2k + 1st and 2k + 2nd
release of TEST_RESET. For each reading the charge bench integrates the
current through both units' four virtual-ground switches over each state's
96 weighted half-periods and takes the difference of the two states, as in
the testmode bench. Because HOLD forces the free units too while the
integrators are held, the forced-code check covers all six units.

The switches were found in the extracted netlist that signoff simulates
(Magic's extraction of build/layout/dac_array.gds, whose LVS matches
uniquely) by the nets each device joins. Magic puts S1P or S1N on the drain.

.. list-table:: Virtual-ground switches in the extracted array
   :header-rows: 1

   * - Unit
     - XMSAP (A_SUM to S1P, P1E)
     - XMSBP (B_SUM to S1P, P2E)
     - XMSAN (A_SUM to S1N, P2E)
     - XMSBN (B_SUM to S1N, P1E)
   * - 0
     - x68
     - x41
     - x113
     - x130
   * - 1
     - x67
     - x40
     - x89
     - x15
   * - 2
     - x66
     - x39
     - x87
     - x191
   * - 3
     - x65
     - x14
     - x164
     - x190
   * - 4
     - x64
     - x13
     - x163
     - x189
   * - 5
     - x123
     - x12
     - x162
     - x188

Each of these 24 is the only device of the extraction between its pair of
nets with its gate, and units 2 and 3 come out as the testmode deck had
them. A changed layout renumbers the devices, and the run then stops on the
missing vectors.

scripts/testmode_sweep.tcl turns the words into % of a unit (4656 counts a
unit) and each pair's charges into the unit's error against its
neighbour, checks that CLOSURE equals the sum of the six words, and prints
each reading, its charge bench and their difference, CLOSURE, the sum of the
six charge benches and the worst difference. A missing, short or garbled
file fails the run.

Before the long run, a copy of the deck cut to 1.2 us (first release of
TEST_RESET, every switch current saved and integrated) ran at typical in
220 s of transient time, and a copy with the analog circuit replaced by
fixed-period codes read all seven words back in ngspice with CLOSURE equal to
the sum of the six.

Result
------

The run started at 04:43 UTC on 2026-12-22 at the typical corner without
mismatch, on the schematic with integrator 1's array extracted, and ended
after 88 minutes on the shared machine. Without mismatch the
units differ only through the drawn array's wiring, by less than 0.02 % of a
unit, so every reading is within two counts of zero.

.. list-table:: Sweep with HOLD set, typical, no mismatch, % of a unit
   :header-rows: 1

   * - Reading
     - Word
     - Reading
     - Charge bench
     - Miss
   * - unit 0 against 1
     - -1
     - -0.0215
     - 0.0168
     - 0.0382
   * - unit 1 against 2
     - 2
     - 0.0430
     - -0.0081
     - 0.0510
   * - unit 2 against 3
     - -1
     - -0.0215
     - 0.0040
     - 0.0255
   * - unit 3 against 4
     - 0
     - 0.0000
     - -0.0023
     - 0.0023
   * - unit 4 against 5
     - -1
     - -0.0215
     - -0.0075
     - 0.0140
   * - unit 5 against 0
     - 0
     - 0.0000
     - -0.0006
     - 0.0006
   * - CLOSURE, and the sum of the charge benches
     - -1
     - -0.0215
     - 0.0023
     - 0.0238

Every reading met the 0.2 % of testmode_reading, the worst by 0.051 %, and
the forced-code check counted no difference on any unit over the run.
CLOSURE read one count. The misses lie within the logic bench's scatter on
the model (0.013 % rms, 0.060 % worst), so this run shows no systematic part
from the neighbour pairs or from HOLD on transistors. With unit errors this
small it cannot show a gain error of the reading, which the testmode runs in
mismatch cover for units 4 and 5 (design note on readings of off-centre
pairs).

ngspice's rusage for the run: trantime 5262 s, traniter 872035, tranpoints
221074, accept 187564, rejected 33510, or 141 accepted time points per
half-period, as in the testmode bench.

Status
------

Met in the one run made, at typical without mismatch. No sweep has run in
mismatch or at slow or fast on transistors.
