DAC charge ahead of the signal charge
=====================================

What we saw
-----------

The DAC arrays took clkgen's lv late phases P1 and P2 straight into their
unit muxes, while the input sampler, sampler2 and the CMFBs switch on P1H and
P2H, which the level shifters make from the same P1 and P2. The DAC's
reference plates therefore connected one shifter delay before the input and
X1 plates. In the whole-modulator run at slow of the first landing, P1 reached
half swing 2.0 ns after the strobe edge and P1H 3.0 ns, so the DAC charge
arrived about 1 ns early and OTA2's summing node jumped by 0.11 V ("Design
review of the architecture", Review of the first landing, R3-2). The order
flips at fast. int1_settle drove P1 and P1H from ideal pulses on one edge and
could not show it.

Cause
-----

Two paths from one clock edge, one of them through the level shifter, whose
rising delay runs from about 0.4 ns at fast to 1.1 ns at slow and cold. No
fixed delay on the lv side can follow that spread over the corners.

Fix
---

Each integrator now has a dacphase cell beside its DAC array. Its late phase
P1D is the AND of P1 and P1H, with P1H sensed on the lv side:

.. list-table::
   :header-rows: 1

   * - Device
     - Role
   * - lv nMOS (gate P1) in series with hv nMOS (gate P1H), 8u each
     - pull the internal node down only once both phases are high; the hv
       device sits next to the node because P1H arrives last
   * - lv pMOS (gate P1), 2u
     - pulls the node up as soon as P1 falls
   * - hv pMOS (gate P1H), 0.5u/0.4u
     - holds the node up while P1 is high and P1H is still low
   * - inverter 16u/1u (12u/3u until the second attempt below)
     - drives one array's muxes, skewed for a fast rising edge

The hv nMOS conducts well before P1H reaches half swing, so P1D reaches half
swing 0.03 ns (slow) to 0.11 ns (fast) ahead of P1H, and the array's own mux
and inverters bring the reference-switch gates to within 0.13 ns of it. P1D
still falls with P1, about 1.1 ns before P1H at slow. That is harmless,
because the virtual-ground switches have already opened on P1E and no charge
moves when a reference plate lets go.
The gate of an lv device never sees VDDH, since P1H only drives hv devices.

The DAC arrays keep their ports. integrator1 and integrator2 feed them P1D
and P2D in place of P1 and P2, and clkgen's P1 and P2 now drive only the level
shifters, the two dacphase cells and the strobe.

The b3 branch of dac_array2 lagged behind the b2 units by a further 0.25 ns
at slow (scratch runs of the clkgen bench before the wire loads), because its P and PB came from a NOR with 0.5u pull-downs and a 2u/1u
inverter into twelve stack gates. The pull-downs are now 2u and the inverter
4u/2u, which brings the latest b3 gate within 0.03 ns of the latest b2 gate
at slow.

Result
------

The clkgen bench loads every phase with both integrators and the quantizer,
and measures each reference-switch gate of unit 0 in both arrays and of the b3
branch against the samplers' P1H or P2H, all at half swing. Schematic,
signoff sim, two transfers per run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew, earliest to latest gate
     - Gap
     - Select margin
   * - typical
     - -0.045 to +0.024 ns
     - 0.96 ns
     - 1.63 ns
   * - slow
     - +0.016 to +0.121 ns
     - 0.88 ns
     - 1.90 ns
   * - fast
     - -0.086 to -0.034 ns
     - 1.13 ns
     - 1.55 ns

A positive skew means that the DAC connects after the samplers. The gap is
set by P1H or P2H falling against clkgen's next lv phase rising, and the
select margin is taken at 50 mV of comparator overdrive.

Whole modulator
---------------

We ran scratch copies of mod_dc (schematic, 96 half-periods, same deck with
OTA2's and OTA1's summing nodes and the phases saved) once at slow with
0.8 FS and once at fast with -0.7 FS. Both convert: the mean code is
0.7980 FS at slow (0.202 % FS error, 1.28 mW) and -0.6995 FS at fast
(0.051 % FS, 1.58 mW). For
comparison, the design before this change ran 40 half-periods at the same
points. At each connect edge we took the largest change of each summing
node's differential voltage from 1.5 ns before to 2 ns after P1H or P2H
reached half swing:

.. list-table::
   :header-rows: 1

   * - Run
     - DAC phase against P1H or P2H
     - OTA2, median and largest step
     - OTA1, median and largest step
   * - slow, before
     - -0.92 ns
     - 146 mV, 189 mV
     - 181 mV, 234 mV
   * - slow, now
     - -0.05 ns
     - 64 mV, 95 mV
     - 69 mV, 78 mV
   * - fast, before
     - -0.36 ns
     - 175 mV, 237 mV
     - 222 mV, 280 mV
   * - fast, now
     - -0.10 ns
     - 174 mV, 241 mV
     - 107 mV, 165 mV

At slow the early DAC step is gone from both summing nodes. At fast OTA1's
step halves, but OTA2's does not change, so at fast something other than the
skew moves OTA2's summing node at the connect edge (design note on OTA2's
summing node at the connect edge).

Not rerun
---------

After this change we ran clkgen and int1_settle at every corner, the two
scratch copies of mod_dc above and ota_step at slow (0.097 %, met). int1_start
at typical did not finish within 15 minutes and was stopped, so its figure is
not checked. ota_dc, comp_offset, testmode and mod_dc through signoff were not
rerun.

With the drawn array
--------------------

What we saw
~~~~~~~~~~~

Once every bench took integrator 1's array from its extraction, the clkgen
bench read the skew up to 0.22 ns at typical and 0.47 ns at slow. Each
figure below is the earliest to the latest reference-switch gate against
P1H or P2H, from signoff sim of the clkgen bench (extracted array, two
transfers):

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew
   * - typical
     - -0.044 to +0.218 ns
   * - slow
     - +0.017 to +0.466 ns
   * - fast
     - -0.084 to +0.092 ns

The late gate was always the b1 branch's pMOS reference gate (XB0 or YB0
of integrator 1's unit 0). dac_array2 and the b3 branch stayed between
+0.02 and +0.12 ns at slow.

Cause
~~~~~

We saved the phase chain in a scratch copy of the slow run. At the
transfer into phase 1, with every time taken against P1H at half swing,
dacphase's internal node N1 fell at -0.12 ns and P1D reached half swing at
0 ns. The unit's X0 followed through its 0.5u/1u pass gate at +0.17 ns, and
XB0 came from X0 through the 1u/0.5u inverter at +0.47 ns. The drawn
wiring loads this chain far more than the schematic's estimates:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
   * - P1, P2
     - 114, 106
   * - X0, Y0
     - 26, 27
   * - XB0, YB0
     - 13, 12

P1D also charges the X or Y node of every unit through the pass gates, so
we estimate that dacphase's 12u driver saw about 300 fF. At 1.08 V and
-40 C a pass gate conducts poorly at mid-swing, so X rose slowly, and the
0.5u pull-down of the inverter then took another 0.3 ns to bring XB down. Most of the X and
P1 wiring was the drain and source stubs of the pass gates, which ran from
the row to tracks at the far side of the channel above the array and
coupled to each other along the way.

Second attempt
~~~~~~~~~~~~~~

We changed the layout and the drivers together:

* The channel above the array now fills from the row downwards. The unit drivers'
  own nets (DB, X, XB, Y, YB) take the tracks next to the row, then P1 and
  P2, then the rest, so the pass gates' stubs are short. With the new
  sizes the extracted P1 and P2 are 81 and 85 fF, X0 and Y0 14 and 19 fF
  and XB0 and YB0 11 fF each, on the same 23 tracks.
* Each pass gate is 1u nMOS and 3u pMOS (was 0.5u and 1u), and each XB and
  YB inverter 3u nMOS and 1u pMOS (was 0.5u and 1u). The nMOS is the wide
  device because XB falling turns the pMOS reference switch on.
* dacphase's output inverter is 16u pMOS and 1u nMOS (was 12u and 3u). The
  pMOS gives the rising edge, and the small nMOS keeps N1's load about
  where it was. P1D now falls 0.43 ns before P1H at slow instead of
  0.98 ns. That costs nothing, because the virtual-ground switches have
  opened on P1E by then.

Before settling on this, we tried several other changes in scratch copies of
the slow clkgen run, with the extracted netlist edited by hand. None of them
was kept:

.. list-table::
   :header-rows: 1

   * - Change (old layout unless stated)
     - Latest gate at slow
   * - pass gates and inverters resized, best of ten sizings
     - +0.24 to +0.26 ns
   * - dacphase output inverter 24u/6u
     - +0.29 to +0.32 ns, because N1 slowed down
   * - dacphase stack 16u/16u, pull-up 4u, output inverter 24u/6u
     - +0.19 to +0.21 ns, but the extra hv gate on P1H delayed P1H by
       0.2 ns and the gap fell to 0.75 ns
   * - three-stage output in dacphase
     - +0.27 to +0.30 ns
   * - an AOI22 and an inverter per select in place of the pass gates
     - +0.24 to +0.29 ns
   * - an AOI22 for XB and YB beside the pass gates
     - +0.18 to +0.21 ns
   * - new track order and sizes, P1 to P2 coupling cut to 40 %
     - 5 ps earlier than without the cut

Result
~~~~~~

From signoff sim of the clkgen bench with the extracted array as drawn now,
two transfers per run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew, earliest to latest gate
     - Gap
     - Select margin
   * - typical
     - -0.049 to +0.048 ns
     - 0.961 ns
     - 1.569 ns
   * - slow
     - +0.012 to +0.183 ns
     - 0.868 ns
     - 1.714 ns
   * - fast
     - -0.089 to -0.027 ns
     - 1.121 ns
     - 1.588 ns

charge_skew is met at all three corners. The slow corner keeps only 17 ps
of margin, and its latest gate is still XB0 or YB0 (P1D at 0 ns, X0 at
+0.09 ns, XB0 at +0.18 ns). The earliest gate at fast is dac_array2's
nMOS gate, which moved 5 ps earlier with the new dacphase.
The bench measures unit 0 only. A scratch copy of the slow run that
measured all six units of integrator 1's array put every gate between
+0.07 and +0.18 ns, with the latest (unit 2's YB) within 1 ps of unit 0's.

The same change was checked against the other rows on the extracted array:

.. list-table::
   :header-rows: 1

   * - Check
     - Figure
   * - int1_settle, slow, -40 and 125 C
     - 13.2 and 18.7 ns (was 13.4 and 18.9 ns)
   * - int1_settle, fast, -40 and 125 C
     - 8.3 and 12.0 ns (was 8.3 and 12.1 ns)
   * - dac_unit_spread (signoff run of the array), typical, slow, fast
     - 0.015, 0.018 and 0.030 %
   * - planted level-shifter fault (signoff run, faults only), slow
     - late_phase_gap -0.096 ns, still caught
   * - break-before-make of one plate's two reference switches, slow
     - at least 1.72 ns (was 2.60 ns)

The last row is the time from one reference switch's gate letting go of a
plate to the other's taking it, both at half swing, in a scratch copy of the
slow clkgen run. It fell because P1D and P2D now fall through a 1u nMOS
and the wider inverters load XB and YB, which still rise through a 1u pMOS.

Schematic runs and what was not rerun
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

clkgen with the schematic array (``--schematic``, estimated wire loads)
reads -0.050 to +0.015 ns at typical, +0.012 to +0.114 ns at slow and
-0.090 to -0.039 ns at fast, with gaps of 0.95, 0.85 and 1.12 ns and
select margins of 1.56, 1.70 and 1.58 ns.

mod_dc, testmode, int1_start, quantizer and the OTA and comparator benches
were not run again. The testmode bench's switch names were checked against
the new extraction in a 0.3 us run only.

With the contention-free level shifter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The level shifter was redrawn at the same time (design note on the level
shifter delay). Its P1H rises from 10 to 50 % in about 0.08 ns instead of
0.35 ns, so dacphase's hv sense, which trips well below half swing, no
longer gains anything on P1H's half-swing point. With both changes in, the
clkgen bench (signoff sim, extracted array) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew, earliest to latest gate
     - Gap
     - Level shifter, rising and falling
   * - typical
     - +0.076 to +0.172 ns
     - 1.26 ns
     - 0.60 and 0.57 ns
   * - slow
     - +0.120 to +0.290 ns, missed
     - 1.20 ns
     - 0.85 and 0.79 ns
   * - fast
     - +0.054 to +0.114 ns
     - 1.46 ns
     - 0.51 and 0.49 ns

The latest gate is still the b1 branch's pMOS reference gate behind its
unit inverter. Wider series devices in dacphase gain little, because the
lag now sits in the array's own chain after P1D. In scratch copies of the
slow run, the hv sense at 16u read +0.282 ns, both series devices at 16u
+0.267 ns and both at 24u +0.255 ns, the last with the gap down to 0.72 ns.

The row stays open after its second attempt. The next step is to sense an
earlier node than P1H, for example the level shifter's own X node, which
comes ahead of P1H by its two output inverters, so that the DAC chain starts before
P1H rises.

Early output of the level shifter
---------------------------------

Change
~~~~~~

The third attempt starts the DAC chain from an earlier event than P1H. Each
level shifter now has a fourth output, OUTE, from its own hv inverter on XB
(5u pMOS, 2u nMOS). When IN rises, XB is the first node to fall, and OUTE
rises together with X, two stages (Y and the output driver) ahead of OUT. The
dacphase cells take P1HE and P2HE, the OUTE of the P1 and P2 shifters, on
both hv devices of each phase in place of P1H and P2H. The samplers and the
CMFBs stay on P1H and P2H.

.. list-table::
   :header-rows: 1

   * - Net
     - Driver
     - Loads
   * - P1HE, P2HE
     - MPE and MNE of the P1 or P2 shifter, 5u/2u
     - the 8u hv nMOS and the 0.5u hv pMOS of both dacphase cells, and 70 fF
       of wire (350 um of Metal2 beside P1H or P2H)

We tapped XB through an inverter rather than X itself. X rises through the
two series pull-ups MP2 and MC2, and two 8u gates with their wire would slow
X, and with it P1H. The new inverter adds only its own gate to XB, whose
falling edge comes from the 16u pull-down. P1HE swings to VDDH and drives hv
gates only.

P1D is still the AND of P1 and P1HE, so it never rises before P1, and it
still falls with P1 through dacphase's lv pull-up. The falling edge of OUTE
waits for XB to rise, which does not matter for the same reason.

Sizing
~~~~~~

The pMOS of the new inverter sets how far P1HE runs ahead of P1H. A weaker pMOS
delays the DAC gates more at slow than at fast, so we picked the width that
leaves the most margin at the two corners together (clkgen bench, signoff
sim, extracted array, earliest to latest gate):

.. list-table::
   :header-rows: 1

   * - MPE width
     - Slow
     - Fast
   * - 6u
     - -0.083 to +0.088 ns
     - -0.145 to -0.084 ns
   * - 5u, kept
     - -0.056 to +0.116 ns
     - -0.129 to -0.069 ns
   * - 4u
     - -0.019 to +0.154 ns
     - -0.108 to -0.047 ns

With 6u the typical corner read -0.117 to -0.021 ns, and with 5u -0.097 to
-0.001 ns.

Result
~~~~~~

From signoff sim of the clkgen bench with the extracted array, two transfers
per run. The level shifter's delay is from P1 or P2 to P1H or P2H, rising
and falling edges:

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew, earliest to latest gate
     - Gap
     - Select margin
     - Level shifter, rising and falling
     - VDDH power
   * - typical
     - -0.097 to -0.001 ns
     - 1.263 ns
     - 1.439 ns
     - 0.628 and 0.552 ns
     - 260 uW
   * - slow
     - -0.056 to +0.116 ns
     - 1.190 ns
     - 1.417 ns
     - 0.894 and 0.777 ns
     - 210 uW
   * - fast
     - -0.129 to -0.069 ns
     - 1.471 ns
     - 1.478 ns
     - 0.529 and 0.476 ns
     - 317 uW

charge_skew is met at all three corners, with 84 ps of margin at slow and
71 ps at fast. At every corner the latest gate is still the b1 branch's
pMOS reference gate (XB0 or YB0), and the earliest is dac_array2's nMOS
reference gate of unit 0. The same bench at slow before the change read
+0.120 to +0.290 ns (run again for this comparison), a gap of 1.195 ns, a
select margin of 1.484 ns, 0.851 and 0.794 ns through the shifter and
173 uW.

The rising delay of the shifter grows by 0.04 ns at slow, because XB now
carries the new inverter's gate, and it stays 0.11 ns inside the 1 ns of
levelshift_delay. The select margin shrinks by about 0.07 ns at slow,
because the DAC phases now rise ahead of P1H and P2H. The VDDH power grows
by 38 uW at slow. The new wire accounts for about 25 uW of it (70 fF at
3.0 V and 20 MHz on each of two shifters). At typical the 260 uW stay within
the 0.5 mW that the architecture gives the level shifters and hv gates.

We saved the chain in a scratch copy of the slow run (the transfer into
phase 1 at 55 ns, every time against P1H at half swing):

.. list-table::
   :header-rows: 1

   * - Node
     - Time
   * - XB of the P1 shifter, falling through half of VDDH
     - -0.465 ns
   * - X, rising
     - -0.237 ns
   * - N1 in integrator 1's dacphase, falling through half of VDD
     - -0.170 ns
   * - P1HE, rising through half of VDDH
     - -0.149 ns
   * - P1D
     - -0.067 ns
   * - X0
     - +0.020 ns
   * - XB0
     - +0.107 ns

The hv nMOS still trips well below half of P1HE's swing, so N1 falls before
P1HE reaches half swing. The array's own chain from P1D to XB0 takes
0.17 ns, about what it took before.

Overshoot of P1HE
~~~~~~~~~~~~~~~~~

P1HE overshoots VDDH for about 0.25 ns after P1 falls. It reaches 3.78 V at
fast (VDDH 3.6 V) in a scratch copy of the fast clkgen run, where P1H
reaches 3.64 V. A second run with a 4u MNE still read 3.78 V, and there the
peak came 0.12 ns after dacphase's N1 rose through half swing and before XB
did. So the kick comes from dacphase and not from the shifter. When P1
falls, N1 and the node below it rise under the hv nMOS, which is still fully on,
and its channel couples into P1HE. At that moment the hv gates on P1HE see
at most about 2.5 V to their own channel. MNE, which is off, sees 3.78 V from
drain to gate and source.

We tried the stack the other way round, with the hv nMOS at VSS and the lv
nMOS next to N1, in scratch copies and then in signoff sim. P1HE then
peaked at 3.63 V at fast and 3.03 V at slow (VDDH 3.0 V), and the clkgen
bench read a skew of -0.087 to +0.011, -0.043 to +0.128 and -0.119 to
-0.057 ns at typical, slow and fast, with the gap 0.22 ns wider at slow.
N1 shared its charge with the node below it when P1 rose, but stayed above
1.045 V at slow (VDD 1.08 V). int1_settle read 11.0 and 14.7 ns at slow and
8.4 and 12.9 ns at fast. We put the first order back, because with the
planted level-shifter fault the slow clkgen run of a patched copy then
failed its operating point (gmin and source stepping, singular matrix at
dac_array2's Y0), so late_phase_gap gave no value there instead of a
negative one. The overshoot stays open.

Other rows
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Check
     - Figure
   * - int1_settle, slow, -40 and 125 C (signoff sim, extracted array)
     - 10.9 and 14.7 ns
   * - int1_settle, fast, -40 and 125 C (signoff sim, extracted array)
     - 8.3 and 12.9 ns
   * - quantizer, slow (signoff sim, schematic)
     - effective thresholds within 3.75 mV
   * - planted level-shifter fault, clkgen at slow in a patched copy of
       the project (signoff sim, extracted array)
     - late_phase_gap -0.167 ns and a falling delay of 2.57 ns, still
       caught
   * - clkgen with the schematic array (``--schematic``), slow
     - skew -0.056 to +0.045 ns, gap 1.43 ns, select margin 1.40 ns
   * - int1_start, typical (signoff sim, extracted array)
     - 2.0 mV
   * - whole modulator, scratch copy of mod_dc at typical, 0.1 FS, six
       half-periods
     - the netlist with the new ports reads and runs, and the codes toggle.
       The run is too short for a mean code.

Not rerun
~~~~~~~~~

mod_dc and testmode were not run again through signoff after this change,
nor int1_start at slow and fast. Their decks and the modulator netlist carry the new ports, and
only the short mod_dc run above has read them. The power row should rise by
about 0.04 mW from the VDDH figures above.

Withdrawn
~~~~~~~~~

The early output was merged and a clean-clone CI run was started on it. Its
testmode run at fast, mismatch sample 1, stopped at 0.787 us with
"Timestep too small" (cause unrecorded), so testmode_reading could not be
judged there, and the run was stopped. Its nine mod_dc runs gave no figure
either: a second CI run shared the machine, and each ran past its 30-minute
limit. We have not found whether the new net or only the
changed circuit moved the run onto one of the stops described in the design
note on the clock-edge stop. The change was taken out again, and the design
keeps dacphase on P1H and P2H, with the slow corner at +0.29 ns. The row
stays open on its third attempt with that figure. The early output, with a
fix for P1HE's overshoot and a testmode run at fast that goes through, is
the way to close it.
