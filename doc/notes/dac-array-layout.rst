Layout of integrator 1's DAC array
==================================

.. image:: ../dac_array_layout.png

The first integrator's dac_array is the one drawn block. It is drawn by
``layout/dac_array.tcl``, a Magic script that places the kit's own cap_cmim
and sg13_lv MOS generators and wires them with plain loops. ``make layout``
writes build/layout/dac_array.gds, and ``make layout-picture`` draws the
picture above from it with KLayout.

Floorplan
---------

The block is about 266 x 103 um. From left to right sit the two 42.37 um
integrating capacitors (CINTP, CINTN), the two 10 um common-mode capacitors
(CCMP, CCMN) and the unit array. The unit array holds the twelve DAC
capacitors and the twelve input capacitors, every one a 7 x 7 um cap_cmim,
in six columns and four rows, with a ring of 24 dummies around them.

Every capacitor has its top plate on the summing side (the first node in the
schematic), so the top plates carry A_k_SUM, B_k_SUM, INA_SUM, INB_SUM and,
for the integrating capacitors, S1P and S1N. The two sides are kept apart:

* The top plate leaves on TopMetal1 to the gap on the right of its column,
  drops through TopVia1 and Via4 and runs down on Metal4 to a channel below
  the array. Under that channel sits the lower row: every switch that
  touches a summing node (the four input switches, each as four 3 um
  fingers, the common-mode switches and the four virtual-ground switches of
  each unit).
* The bottom plate leaves on Metal5 to the gap on the left of its column
  and runs up on Metal4 to a channel above the array. Over that channel
  sits the upper row: the reference switches and the drivers of the six
  units, one group of nine nMOS and one of nine pMOS for each unit, every
  group a copy of the first with the same device order and stubs. Their
  tracks are not matched in length, because the units' capacitors sit at
  different places in the array. The bench below measures what that costs.
* Each gap carries two grounded Metal4 shields over the full height, one
  between the summing lines and the bottom plates of their own column and
  one between the summing lines and the reference lines of the next
  column. The shields also tie the dummies and join the VSS tracks of the
  two channels.

Gates connect to a third and a fourth channel outside the rows. A net that
has both a gate and a source or drain in the upper row (DB, X, XB, Y, YB of
each unit) crosses the row on a Metal4 line of its own. Every port is
labelled on its Metal3 track in the top cell.

The channel above the array is filled from the row downwards. The drivers'
own nets (DB, X, XB, Y, YB of each unit) take the tracks next to the row,
P1 and P2 the next two, and the reference plates, references and supplies
the rest. The pass gates' drain and source stubs are then a few microns
long, which keeps the wiring on the phase nets low (design note on the DAC
charge ahead of the signal charge).

Common-centroid pattern
-----------------------

Row 4, all dummies, is at the top. D is a dummy, Ak and Bk are the two capacitors of DAC
unit k, and IA and IB are the input capacitors on IA and IB.

.. list-table::
   :header-rows: 1

   * - Row
     - Columns -1 to 6
   * - 4
     - D D D D D D D D
   * - 3
     - D A0 IA A1 IB A2 IA D
   * - 2
     - D IB A3 IA A4 IB A5 D
   * - 1
     - D B5 IB B4 IA B3 IB D
   * - 0
     - D IA B2 IB B1 IA B0 D
   * - -1
     - D D D D D D D D

The lower half is the upper half turned by 180 degrees with every A made a
B, so Ak and Bk sit point-symmetric about the array's centre and each unit's
centroid is the centre. The six IA capacitors and the six IB capacitors
each have their centroid there as well. Every active capacitor has four
neighbours of the same drawn geometry. The input-to-DAC ratio is therefore
a count of identical devices, and the extraction keeps it one.

Checks and figures
------------------

signoff/dac_array.toml holds the block alone, with the project's three
corners. DRC runs the kit's KLayout deck, and LVS compares Magic's
extraction with build/layout/dac_array.spice through netgen. That netlist
is the schematic's netlist without its estimated wire loads (the
cparasitic entries), which LVS refuses as ideal elements. The Makefile
makes it. cells/dac_array.sch keeps its wire loads for ``--schematic`` runs,
and every bench of signoff/dsadc.toml simulates the extracted array through
its [[cell]] entry. Magic numbers the extracted devices, so the testmode
bench's charge bench names unit 2's and unit 3's virtual-ground switches by
their extracted names (x66, x39, x87, x191 and x65, x14, x164, x190). A
changed layout renumbers them, and the testmode run then stops on the
missing vectors.

The bench benches/dac_units.sp runs the extracted netlist in phase 1 with
the summing nodes held at VCMX by sources. Each unit's D falls from 1 to 0
in turn, which swaps its two reference plates between VREFN and VREFP, and
the charge of the swap is the integral of the S1P current minus that of the
S1N current. IA and IB then rise by 0.6 V. The bench prints the mean unit
charge, the largest deviation of a unit from the mean of the six and the
input units' charge per unit against the DAC mean.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - unit charge (fC)
     - 90.39
     - 99.15
     - 81.60
   * - unit spread, the row dac_unit_spread (%, at most 0.1)
     - 0.015
     - 0.018
     - 0.030
   * - input units against DAC units (%)
     - +0.007
     - +0.082
     - +0.013

These come from the signoff run of signoff/dac_array.toml after the unit
drivers were widened for the charge skew. Before that change the same
bench read 90.33, 99.13 and 81.57 fC, spreads of 0.014, 0.017 and 0.048 %
and input ratios of +0.073, +0.098 and +0.065 %.

The limit of 0.1 % is the random spread that the kit gives a unit (two
49 um² capacitors at 1 % / sqrt(area) each, so 0.10 % sigma). A drawn
error below that adds nothing that the test mode and its table were not
already sized for. A unit drawn 0.3 % small fails the row, and the planted
fault (tests/faults/dac_short_unit.patch, one capacitor of unit 2 drawn
6.8 um long) reads 1.19 to 1.20 % and fails it by more than ten times.

Note that part of the printed spread is the bench's own numerical error.
The bench runs with a 0.02 ns step limit and trapezoidal integration. Its
three corners took 135 s side by side on a machine shared with other
simulations. With a 0.005 ns limit (gear)
the extracted array before the driver change gave 0.018 % spread at typical and 0.020 % at fast,
so the drawn spread is about 0.02 % and the rest of the fast figure is
numerical. With gear at 0.02 ns the spread read 0.057 to 0.063 % at typical
and fast, which is why the configuration leaves gear off. The schematic
gives 0.0002 % spread.

Before the driver change the input units carried about 0.1 % more charge
than the DAC units (+0.079 % at typical and +0.106 % at fast with the
0.005 ns limit). At 0.8 FS this is a DC gain error of about 0.08 % FS,
small against the 1 % FS of dc_tracking. The ratio is printed and not
judged, because its numerical scatter at 0.02 ns is a few hundredths of a
percent. With the wider drivers the 0.02 ns run put the ratio at +0.007 %
at typical. The 0.005 ns run (gear, a scratch copy of the bench) on the new
array gives +0.079 % at typical and +0.082 % at fast, with spreads of 0.018
and 0.025 %, so that drop was numerical and the drawn ratio did not move.

Extracted netlist
-----------------

``signoff extract signoff/dac_array.toml dac_array`` writes
build/extracted/dac_array.spice: 152 MOS devices, 52 cap_cmim (24 of them
shorted dummies) and 845 parasitic capacitors, 1370 fF of wiring
capacitance in all (885 and 1467 fF before the channel above the array was
reordered). Wire resistance is not extracted, so the netlist has
the schematic's 79 nodes and no more. One typical run of dac_units took
68 s on the extracted netlist and 51 s on the schematic, both with about
12 s of model loading, on a machine shared with other simulations. Most of it is to ground. The largest couplings between
a summing-side net and a switching net are each capacitor's own top-plate
tab over its bottom plate (0.66 to 0.68 fF, the same on every unit and
input capacitor) and the integrating capacitors' lines (3.35 fF each).
Between one unit's reference side and another net's summing side no
coupling is above 0.08 fF.

The port nets carry far more wiring than the schematic's estimates, because
their tracks run the length of a row. The extracted figure is the sum of
every parasitic capacitor on the net, to ground and to other nets.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate in the schematic (fF)
     - Extracted (fF)
   * - S1P, S1N
     - 15
     - 102, 111
   * - X1P, X1N
     - 10
     - 26, 25
   * - VREFP, VREFN
     - 20
     - 76, 69
   * - P1, P2
     - 15
     - 81, 85
   * - P1E, P2E
     - 15
     - 16, 17
   * - IA, IB
     - none
     - 72, 79

The extra 90 fF on each summing node adds to the load that OTA1 settles
(about 1.6 pF effective in the architecture's budget), so int1_settle must
be run again with the extracted array before its figure counts.

Failures met
------------

.. list-table::
   :header-rows: 1

   * - What we saw
     - Cause
     - Fix
   * - Units 7.3 to 8.5 % apart, input ratio -1 %
     - The first cut wired every source and drain in one channel above the
       array, so reference and summing tracks ran side by side for up to
       150 um (12 fF between B1_SUM and B0_REF)
     - summing side below the array, reference side above, two shields in
       every gap
   * - 168 Metal2 spacing errors
     - The MOS generator's own gate via sits 0.105 um from the drain's
       Metal2 on the 1 um pMOS
     - generator called with ``viagate 0``, each gate gets a Metal1 riser
       and a via higher up
   * - Singular matrix in the first bench runs
     - The dummies' joined plates floated
     - dummies tied to the first shield of their gap
   * - Input charge 1 % low on the schematic
     - At the default step the integral of the fast current spikes of the
       input step came out short
     - 0.02 ns step limit in the bench, trapezoidal integration
   * - Capacitors off their intended places
     - Magic's generator places a cell by its lower-left corner
     - each kit cell is made once and placed by its origin with ``getcell``
   * - b1 branch's pMOS reference gates 0.47 ns after P1H at slow
       (clkgen, extracted array)
     - The pass gates' stubs ran to tracks at the far side of the channel
       above the array (P1 114 fF, X0 26 fF), behind 0.5u/1u pass gates
       and 1u/0.5u inverters
     - channel filled from the row, drivers' nets on the nearest tracks,
       wider pass gates and inverters (design note on the DAC charge ahead
       of the signal charge)

Not done
--------

The bench holds the summing nodes with ideal sources, so it does not show
the charge that the OTA's finite settling leaves behind. The second
integrator's array (dac_array2) is not drawn.
