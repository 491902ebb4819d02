Design review
=============

The plan was reviewed twice before circuits were drawn. The first review
worked cases through the plan's loop equations in small scripts, and the
second read the plan and the specification. Neither simulated a circuit. The
plan was changed for every finding below, and no limit of the specification
was eased. The last column names the test or run that must show the fix, or
says that it is still to come.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Chopping every 16 half-periods demodulates shaped quantisation noise
       into the reading (3 % of a unit rms); a table filled from it gives
       35 to 51 dB SNDR.
     - blocks testmode_reading, sndr
     - One chop per reading: two states of 16 settling and 128 accumulated
       half-periods, each under its own triangular window; 2 or 4 chop
       states by register.
     - ``make logic-sim`` (logic around the model, 200 draws: 0.063 % rms,
       0.167 % worst); the testmode bench on transistors
   * - DR2
     - Forcing only integrator 1's DAC lets b2 and b3 follow the ignored
       comparators and adds up to 1.6 % to a reading.
     - blocks testmode_reading
     - The unit select sits in the comparator cell, in front of all three
       DAC branches.
     - testmode bench. It compares the selects D2 and D3, which drive all
       three branches, with the forced pattern at the middle of every forced
       half-period and prints forced_code_misses: 0 of 208 in each of the six
       runs of the clean-clone CI run
   * - DR3
     - A charge bench that integrates one transfer from VREFP sees one of the
       unit's two capacitors and reference-side parasitics.
     - risks testmode_reading
     - The charge bench integrates the current through the virtual-ground
       switches over two consecutive transfers, in the reading's netlist.
     - testmode bench
   * - DR4
     - OTA1 that keeps 60 dB at rest but drops to 40 dB at ±0.21 V per side
       reads 0.68 % FS low at 0.8 FS.
     - risks dc_tracking, model_agreement
     - OTA1 swings ±0.25 V per side at 1.08 V; ota_dc prints the gain at rest
       and at ±0.21 V per side and holds the worse to the row.
     - ota_dc; mod_dc at 0.8 FS
   * - DR5
     - Cs1 drawn as one plate against 7 x 7 µm DAC units reads up to 0.97 %
       FS high from the MIM perimeter term.
     - risks dc_tracking
     - Each Cs1 is six units identical to the DAC's, in the same array.
     - mod_dc; LVS of the drawn array (every input and DAC capacitor one
       7 x 7 µm cap_cmim) and the input units' charge against the DAC units'
       printed by dac_units on the extracted array
   * - DR6
     - Signal charge arriving before the DAC's sends OTA2 past its range.
     - risks int1_settling, dc_tracking
     - Decision and unit select finish inside the gap; every plate-a switch
       of the four branches closes on one late-phase edge after the DAC is
       valid (see also R2-2).
     - int1_settle, driven by clkgen and the level shifters; the clkgen
       bench prints the gap, the select margin and the skew between the
       DAC's and the samplers' connect edges (rows late_phase_gap,
       select_margin and charge_skew)
   * - DR7
     - Comparator signal pairs at OTA2's VCMO and threshold pairs at 0.600 V
       scale the thresholds by about 20 % at slow and cold.
     - risks sndr
     - OTA2's output common mode is the ladder's centre tap within 5 mV.
     - comp_offset at VMID plus 5 mV; the threshold bench feeding the model
       is still to come
   * - DR8
     - Q1 and Q2 changing on opposite clock edges break the logic's hold.
     - risks testmode_reading
     - Retiming latches make both codes change after the falling edge.
     - quantizer timing in the comparator's own runs; logic_flow, with the
       codes' input delays from the quantizer and clkgen benches, meets hold
       at slow and fast (0.081 ns worst, on a bus input)
   * - DR9
     - testmode and mod_dc run past signoff's default 30 minutes; mod_dc
       after 16 half-periods from an unknown charge is off by 1.15 % FS.
     - costs time, risks dc_tracking
     - minutes = 45 and 20; mod_dc starts from .ic and runs 32 + 64
       half-periods.
     - CI wall time and cost per half-period in the README
   * - DR10
     - OTA1 budgeted 150 MHz into 1.2 pF settles in 18.5 to 20 ns at slow,
       125 C with the real feedback factor.
     - risks int1_settling
     - OTA1 gm of at least 1.4 mS at slow and 125 C, about 0.65 mA.
     - int1_settle at slow, -40 C and 125 C

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The floating branches never touch VCMX, so nothing sets OTA1's input
       common mode. From discharged capacitors the summing nodes sit near
       0.5 V and starve the pMOS pair at 1.08 V and -40 C; mod_dc hides this
       by starting from .ic.
     - blocks start-up
     - A 150 fF switched capacitor per summing node, connected in phase 1 and
       reset to VCMX in phase 2, pulls the common mode to VCMX. The
       differential charge it moves is set by the virtual-ground error only.
     - int1_start: integrator 1 with its clocks and bias from a 1 us supply
       ramp, without .ic, at every corner; the project's row int1_startup
       holds the summing nodes' common mode within 20 mV of VCMX after 6 us
   * - R2-2
     - Stepping the reference plates in the gap with the virtual-ground
       switches open kicks a floating plate to about -0.3 V and turns on the
       off switches (0.9 % of a unit's charge at fast and 125 C).
     - risks dc_tracking, sndr
     - Plates a switch only on the late phases: a plate connects after its
       plate b already sits on a summing node, and disconnects after it has
       left. The code changes only while every late phase is low, so a
       floating plate never moves.
     - int1_settle and mod_dc; the clkgen bench prints the lowest voltage
       of the plates of units 2 and 3 in both arrays, whose codes change at
       every strobe, and their highest voltage against VDD. At fast (ff,
       1.32 V, 125 C, integrator 1's array extracted) the lowest plate sits
       at 0.151 V and the highest 0.077 V below VDD (signoff sim of clkgen),
       so no floating plate opens an off switch. With the contention-free
       level shifter the lowest plate sits at 0.14 to 0.15 V at every
       corner, and the highest 0.13 V above VDD at slow, far below a
       junction's turn-on at -40 C
   * - R2-3
     - In test mode the resonator can balance a unit error of 0.5 %, so the
       free codes never show it and a reading of unit 3 against unit 4 is 0.
     - blocks testmode_reading
     - The resonator is dropped (see R2-4), so the case was not simulated.
       The testmode bench reads unit 3 against unit 4 (indices 2 and 3), the
       pair with the widest threshold gap.
     - testmode bench
   * - R2-4
     - With g = 0.0025 the resonator alone makes the mean code 1.04 % FS low
       at 0.8 FS, and OTA1's finite gain adds 0.21 %.
     - blocks dc_tracking
     - The resonator is dropped. Without it the quantisation noise is 66.6 dB
       at -3 dBFS and the noise budget totals about 64.8 dB against 62 dB.
       A loop script of the plan's equations (4000 half-periods, ideal blocks)
       gave -1.04 % FS at 0.8 FS with the resonator and 0.00 % FS without.
     - mod_dc at 0.8 FS; the model's SNDR row, still to come

Review of the first landing
---------------------------

The third review read the built netlists, the benches and the CI set-up, and
ran the whole modulator at slow and fast with its internal nodes saved.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Comparator kickback pulled OTA2's outputs down by up to 0.26 V in
       common mode at the strobe and scaled the loop's thresholds by about
       1.8. comp_offset feeds the signal pair from a tap-like source and
       cannot see it.
     - blocks sndr
     - Each of the comparator's four input gates sits behind 13 kohm (rppd)
       and 200 fF (cap_cmim), so every gate takes its kick on its own
       capacitor and the kicks cancel at a trip point.
     - quantizer bench (OTA2 with its CMFB, sampler and DAC driving the
       ladder and all six comparators at clkgen's strobe), the project's row
       effective_thresholds; mod_dc at slow and fast with OUT2 saved, once
       (design note on the kickback); the model bench takes the six
       thresholds from its own servo run of OTA2, ladder and comparators at
       clkgen's strobe in every corner and sample (design note on the model
       bench)
   * - R3-2
     - The DAC's reference plates connected about 1 ns before the samplers'
       hv plates at slow, so OTA2's summing node jumped by 0.11 V.
     - risks int1_settling, dc_tracking
     - The dacphase cell makes each DAC's late phase wait for the
       level-shifted one (an hv nMOS senses P1H on the lv side).
     - clkgen bench, rows late_phase_gap, select_margin and charge_skew;
       int1_settle driven by clkgen and the level shifters. With the
       extracted array the b1 branch's pMOS reference gate lagged by
       0.47 ns at slow, until its pass gates and inverters were widened and
       the array's upper channel reordered. The contention-free level
       shifter's steeper P1H then brought the slow corner back to 0.29 ns,
       which is still open (design note on the DAC charge ahead of the
       signal charge)
   * - R3-3
     - After the resonator was dropped the SNDR row has only the noise
       budget's 2.8 dB. Six thresholds at 8 mV sigma with a tone whose HD2
       falls at the band edge missed 62 dB in 6 of 60 draws of a loop script.
     - risks sndr
     - The model bench places its tone so that HD2 or HD3 falls near the band
       edge and takes each threshold's mean and spread from the quantizer and
       comparator benches of its own sample.
     - model bench, row sndr: a tone at 330.2 kHz puts HD3 at 990.6 kHz;
       62.32 to 64.58 dB over three samples at each corner (signoff sim of
       the model bench at 19:48 UTC, design note on the model bench)
   * - R3-4
     - The floating branches carry OTA1's input offset to the input about
       2.08 times, so with 1.6 mV of offset sigma about one sample in six
       reads past 1 % FS at 0.8 FS.
     - risks dc_tracking on silicon
     - Budget the offset with the factor, and run mod_dc at 0.8 FS in three
       mismatch samples once, outside CI. Sample 1 first read 1.34 % FS.
       OTA1 now has its own cell with a wider input pair and larger CMFB
       sink devices, its offset sigma is 0.45 to 0.59 mV, and the three
       samples read 0.082, 0.145 and 0.013 % FS.
     - the project's own row ota1_offset, and ``make dc-records``
       (records/dc_records.toml), recorded in the design notes on the DC
       records and on OTA1's offset in mismatch
   * - R3-5
     - At the plan's own targets CI needs about 51 minutes on 8 cores, and at
       the first landing's costs about 95, against a limit of 120. The
       testmode runs (306 half-periods, 61 to 67 minutes) were the long pole.
     - blocks landing
     - Measured with ngspice rusage. ngspice lowered trtol to 1 wherever the
       logic's XSPICE devices sit, and testmode now sets xtrtol=7; the
       reading is incremental (228 half-periods). Lifting the 0.25 ns step
       limit stopped every run at a falling clock edge, so it stays, and a
       looser truncation tolerance (trtol 20) saved a third of the Newton
       iterations but stopped one of three mod_dc runs the same way. The
       trapezoidal rule saved a quarter of them and stopped none, and both
       configurations start together.
     - CI wall time and minutes per bench in the README (clean-clone CI run
       of 22:18 UTC: 72 minutes, mod_dc 9.8 to 13.6 minutes of transistors,
       testmode 25 to 27); the design note on the clock-edge stop; open item
       ci_cost
   * - R3-6
     - Near full scale X1 outgrows OTA1's swing, and mod_dc's window misses
       by 0.6 % FS at 0.95 FS in the ideal loop.
     - risks the input range
     - One transistor point at +0.95 and -0.95 FS at the slow corner, once,
       outside CI; the datasheet will state the range that holds.
     - ``make dc-records``: 0.30 and 0.33 % FS at slow
   * - R3-7
     - ``make convert`` ran 14.5 minutes without saying so and ended with
       make Error 1 because model_agreement printed no figure.
     - blocks the first user
     - The target says how long it takes before it starts, prints the
       conversion's figures and rows, and exits 0 once they are printed.
     - ``make convert VIN=0.1`` on the schematic at typical: 10.6 minutes,
       0.025 % FS, 1.377 mW, exit 0
   * - R3-8
     - No estimated wire loads on comparator, clkgen, levelshift, ladder and
       cmfb nets that leave the cell.
     - risks int1_settling and the gap
     - cparasitic on each such net with its length in a comment, at 0.15 to
       0.2 fF per um. Integrator 1's DAC array is now simulated from its
       extracted layout, whose port nets carry 3 to 8 times the schematic's
       old estimates (S1P and S1N about 105 fF).
     - the benches that load those nets; int1_settle on the extracted array
   * - R3-9
     - The charge bench integrated one pair of transfers, so it carried that
       half-period's virtual-ground error, while the reading averaged 256
       half-periods. At slow sample 2 the miss was 0.289 % of a unit.
     - risks testmode_reading
     - The reading's own scatter (0.063 % rms, 0.167 % worst in the model)
       was most of the budget. The reading is now incremental, with both
       integrators reset at the start of each chop state (0.023 % rms,
       0.056 % worst), and the charge bench integrates each state's whole
       window.
     - testmode at typical, slow and fast in two samples; ``make logic-sim``

Findings of the model and logic benches
---------------------------------------

These came up while the model was fed from block simulations and the logic
bench was built. Each has its own design note or open item.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A reading of any pair but units 2 and 3 missed the known errors by
       0.5 to 2 % of a unit on the ideal model, because the free units kept
       following their comparators while both integrators were held, and
       each chop state started from another code.
     - blocks the six-unit sweep and the table
     - The HOLD bit of CTRL forces the free units to a balanced code during
       each reset. It resets to 0, and with HOLD clear the logic behaves as
       before.
     - logic_sim, 700 readings within 0.060 % of a unit worst;
       ``make logic-lockstep`` against the previous logic. The model bench
       fills its table from the six-unit sweep with HOLD set and prints the
       closure and the worst unit miss in every run. On transistors, see
       R4-3
   * - M2
     - The model's DC run reads OTA2's gain at +-0.21 V per side as 44 dB at
       fast, against 55.5 dB at rest. ota_dc holds OTA2 at rest only.
     - risks sndr, ota_gain
     - None yet. The model puts OTA2's output at 186 to 187 mV per side at
       its peak during the -3 dBFS tone, where OTA2 gives 45.4 dB at fast
       (scratch model runs with the 19:48 UTC block figures); OTA2's 1 um
       sinks are the first suspect.
     - open item ota2_swing; the model bench carries the measured gain curve
       into sndr at every corner and prints out2_peak_mv and
       ota2_gain_peak_db
   * - M3
     - With mismatch, comparator 0's threshold sits 14 to 27 mV below its
       design value in all nine model runs, and the other thresholds widen
       outwards about in proportion to their design values.
     - risks sndr, sfdr
     - None yet; the cause is not analysed.
     - open item outer_thresholds; the model bench carries the measured
       thresholds into sndr

Review of the second landing
----------------------------

The fourth review read the design as built against the specification, ran
CI on a clean clone on eight cores and pinned to two, and ran the whole
modulator at slow and fast with OUT2, X1 and the comparators' inputs saved.
Its findings on OUT2's common mode, the OTAs' gain at the loop's swing, the
model's missing terms, the split mode and the second channel (R4-1, R4-2 and
R4-6 to R4-13) are not built yet. R4-3 to R4-5 below are. R4-14, a gap in
the documents found after the review, is mended in the documents alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-3
     - The tester's sequence, the six-unit sweep with HOLD set, had never
       run on transistors in CI. The testmode bench read units 2 and 3 with
       HOLD clear, the one pair where HOLD changes nothing, so a fault in
       HOLD would pass.
     - risks the correction table on silicon
     - The testmode bench reads unit 4 against unit 5 with HOLD set, and
       ``make testmode-sweep`` runs the whole sweep on transistors outside
       CI.
     - testmode_reading at every corner in both samples (clean-clone CI run
       of 06:04 UTC: 0.003 to 0.092 % of a unit); the sweep at typical
       without mismatch, every reading within 0.051 % of a unit of its
       charge bench and CLOSURE one count (design note on the transistor
       sweep). No sweep has run in mismatch or at slow or fast
   * - R4-4
     - The model's five block decks were SPICE held as Tcl strings in the
       model's script, where a designer could neither find nor run them,
       and the register addresses were written out in the logic and in
       each testbench.
     - style
     - Plain decks in benches/ (model_ota.sp, model_dac.sp, model_noise.sp,
       model_settle.sp and model_threshold.sp, whose servo lines sit in
       threshold_servo.inc), which the model's command copies into the run
       folder with the corner's header. The addresses sit in one package,
       dsadc_regs, which every compile reads first.
     - the model bench at typical and slow before and after the move, with
       identical figures, parameters and strobes (signoff sim, three samples
       each); logic_sim, ``make logic-lockstep`` and logic_flow with the
       package
   * - R4-5
     - The runs' own costs added to more than the shell's 210 core-minutes,
       and pinned to two cores CI took 135 minutes against the 120-minute
       limit.
     - blocks landing on a two-core machine
     - ``.ci/run`` prints its core-minutes and splits them by bench from the
       kernel's process accounting. The clock-edge stop was traced to
       Newton iterates that run away until PSP returns NaN, and trtol 20
       with gear still stopped one of nine mod_dc runs, so the tolerance
       stays. int1_start looks 4 us after its ramp instead of 6. A
       threshold servo in the quantizer bench read its outer thresholds
       through OUT2's start error and was withdrawn.
     - clean-clone CI run of 06:04 UTC on eight cores: 247.9 core-minutes
       and 38 minutes against 180 and 30, of which testmode and mod_dc take
       172; the two-core rehearsal of 06:48 UTC: 117.5 minutes and 224.9 core-minutes against 100 minutes; open item ci_cost
   * - R4-14
     - The documents never said which half-period Q1 and Q2 hold; read Q1
       first, the pins swap every pair of samples.
     - user-visible
     - Datasheet and README: Q2 and DOUT2 come first in time.
     - the model's q1 and q2, read; no new run
