Model bench
===========

The real-number model (model/dsadc_model.sv) steps the loop once per
half-period with the architecture's equations. Every non-ideal term in it is
a variable that a bench sets, and left alone the model is the ideal loop, so
``make logic-sim`` still reads the ideal test mode. The model bench
(benches/model.tcl, bench ``model`` of signoff/dsadc.toml) fills those
variables from five short block runs at the corner and mismatch sample of
the run, reads the DAC units through dsadc_ctrl's test mode, writes the
seven table entries over the register bus and converts a -3 dBFS tone. It
prints ``sndr_db`` and ``sfdr_db`` for the rows, and the quantisation noise,
thermal noise and distortion apart.

Block runs
----------

The five block decks are plain ngspice decks in benches/ (model_ota.sp,
model_dac.sp, model_noise.sp, model_settle.sp and model_threshold.sp). The
bench copies each into the run folder with signoff's header and cells after
its title line and its includes made absolute, so the decks get the corner's
models, temperature, seed and the [spice] options, and integrator 1's array
is the extracted one. A .spiceinit like signoff's own sits beside them.
scripts/model_params.tcl parses the decks' output and turns it into the
model's terms.

.. list-table::
   :header-rows: 1

   * - Term
     - Block run
     - How the model uses it
   * - OTA1 and OTA2 gain, at rest and with swing
     - ``ota``: each OTA held at 21 output differences from -0.5 to +0.5 V
       by ideal feedback, with an ideal common-mode loop in place of the
       clocked CMFB (a DC sweep, because the SC CMFB has no operating point)
     - a cubic fit of the summing-node error e(x) = x / A enters each
       integrator's charge balance: the integrating cap holds x + e, reset
       caps take e(n), floating caps e(n) + e(n-1) and caps that stay on
       the node e(n) - e(n-1). This is the leak, its change with swing,
       and OTA1's offset carried to the input about 2.08 times
   * - integrator 1's settling residue
     - ``settle``: integrator 1 with clkgen, the level shifters, the
       extracted array and sampler2 as load, a -0.6 FS step (-0.8 FS input,
       code 6 on both halves), the residue read where a normal phase 1 ends
     - X1 as integrator 2 samples it is short by the residue times the step
   * - effective thresholds
     - ``threshold``: see below
     - the six thresholds of the quantizer
   * - DAC unit charges
     - ``dac``: each unit of the extracted array swaps its plates in turn,
       then the input plates step, into ideal 1 pF integrators
     - unit errors against their mean in the b1 branch, input units against
       the DAC units as a gain error
   * - kT/C
     - the unit charge of ``dac`` gives the capacitance, the corner its
       temperature
     - 8 kT / Cs of the six input units, referred to the input, as seeded
       Gaussian draws every half-period
   * - OTA1 noise
     - ``noise``: .noise of OTA1 in integrator 1's transfer network, DC
       paths through noiseless 1 Gohm resistors, no hv switch in the deck
     - an estimate: the integrated output noise times the feedback factor
       is left on the summing nodes like an offset, referred to the input
       the same way, and added to the kT/C draws

ngspice has no periodic noise analysis, so the OTA term is an estimate from
.noise and not a sampled-noise result. The deck carries no hv switch,
because the kit's fully-on hv nMOS gives negative thermal noise and would
make .noise read low. The transient runs are noiseless.

DAC units rounded by the integrators' operating point
------------------------------------------------------

The dac deck's ideal integrators (a gain of 1e5 around 1 pF) had no DC
path, so their operating point was set by the switches' leakage into the
summing nodes alone. At typical and fast the output difference started at
78 to 80 V, and at fast sample 3 at -682 V. The charge steps of about
0.08 V were then read as differences of those values with reltol 1e-4, and
came out rounded to 0.01 or 0.1 fC: fast sample 3 read 81.5 fC for five
units and 81.6 fC for the sixth, and typical sample 3 read 90.0, 90.4 and
90.2 fC. Only slow, whose start lay at 0.3 V, read to 0.1 aF. The unit
errors that the model took at typical and fast, in the CI run of 15:24 UTC
and in the model runs before it, were therefore rounding and not the
array's mismatch. A 100 Mohm resistor across each integrator's capacitor
now sets the operating point; it starts within 14 mV of zero difference at
fast sample 3, and the steps droop by 0.02 % over the 19 ns to their
reading, the same for every unit. Rerun alone, fast sample 3 read 81.41 to
81.55 fC and typical sample 3 90.19 to 90.34 fC.

Thresholds in half the quantizer bench's strobes
------------------------------------------------

The quantizer bench lets OUT2 climb through each design threshold in 5 mV
steps, 52 half-periods and about 7 minutes at typical (a servo there read
its outer thresholds through OUT2's start error, design note on the quantizer
bench with a threshold servo). The threshold run keeps OTA2 with its CMFB in integrator 2's feedback driving the
ladder and all six comparators at clkgen's strobe, with the level shifters
and the bias cell. It leaves sampler2 and integrator 2's DAC out and moves
OUT2 through the transfer's 750 fF on each summing node from a bench source instead. That
source is a servo, whose control lines sit in benches/threshold_servo.inc. After each strobe the deck's control script stops the
transient, reads the comparator under test and OUT2 just before the strobe,
and moves OUT2 by 12 mV towards its threshold, or to the middle of the
bracket once the decision has flipped, and then resumes. Each comparator
takes strobes until its bracket is narrower than 8 mV, 8 % of the 100 mV
step, at most twelve, so the servo reaches 132 mV from the design threshold,
past the next design threshold;
three or four strobes a comparator and 20 to 24 half-periods in all are
usual. The thresholds are then read as in the quantizer bench, from OUT2
just before each strobe and the decisions 5 ns after it. CMC starts at the
bias cell's VBN from an operating point, because a guessed start (0.45 V)
moved the thresholds at slow by up to 120 mV in the first tries.

Without mismatch at slow the run read -252.5, -154.2, -48.8, 49.2, 151.3
and 253.8 mV, against -250.7, -153.8, -52.5, 49.8, 152.7 and 250.2 mV from
the quantizer bench at the slow-cold crossing.

A comparator that reads the same decision at every strobe, or whose bracket
is wider than 15 mV (a servo step and its landing error), has not been
located, and the run fails. The first servo gave each comparator four
strobes and moved OUT2 from its value 5 ns after the strobe, so it reached
only about 24 mV. It first took the last strobe, or the bracket's end nearer
the design value, for a comparator it had not located, which put a bound
into the model instead of a threshold: in the clean-clone CI run of
15:24 UTC, comparator 0 at fast, sample 1, read 1 at every strobe down to
-275.7 mV, and that run's 62.95 dB came from the bound. Once the run failed
on it instead, the sndr row could not be judged at fast sample 1, and the
planted quantizer fault, which needs the row to pass without it, was not
caught. A servo whose step doubled until the decision flipped was tried on
all nine runs: fast samples 1 and 3 then ended on 45 mV brackets, and other
brackets widened from 12 to 23 mV, so it was not kept. The servo above,
run alone on fast sample 1's deck, put comparator 0 at -275.9 mV within a
6.9 mV bracket in 24 strobes.

With at most eight strobes a comparator (84 mV of reach) the planted
quantizer fault, comparator 3 wired to comparator 2's taps, was caught in
seven of the nine runs of the clean-clone CI run of 20:53 UTC (56.6 to
58.3 dB), but in the other two comparator 3's own strobes stopped short of
its threshold near -50 mV and comparator 2's strobes left it a 21 mV
bracket, so those runs failed. signoff counts a row that has runs without a
value as not judged, so the fault was not caught. With twelve strobes
comparator 3 is located in its own window, and all nine runs of the fault
read 56.5 to 58.4 dB (signoff sim on a patched copy, 22:09 UTC); the runs
without the fault take no more strobes than before and read the same.

Test mode, table and tone
-------------------------

The logic bench benches/model_tb.sv puts the model and dsadc_ctrl together.
It starts the six-unit sweep through the register bus with TEST_MODE and
HOLD set (CTRL, then CMD bit 1), with thermal noise on, reads the six
unit-error registers and CLOSURE, takes a sixth of the closure from each
reading, chains them into unit errors and writes the table (level of code c
is the charge of units 0 to c-1 minus the rest, 2048 per unit). Until the
20:42 UTC runs it read five pairs tied to units 2 and 3 instead (design
note on neighbour-pair readings). It then converts 65536 samples of
a -3 dBFS tone at bin 541 (330.2 kHz at 40 MS/s), whose HD3 falls at
990.6 kHz and HD2 at 660.4 kHz inside the 1 MHz band, after 1024
half-periods of settling. A second, noise-free run of 16384 samples at bin
135 (329.6 kHz) with the same table gives the quantisation noise, and the
difference is the thermal noise. scripts/spectrum.tcl takes both spectra
under a Hann window.

Results
-------

All nine runs of ``signoff sim signoff/dsadc.toml model --corner
typical,slow,fast --samples 3 -j 5`` (21 December 2026, 20:42 UTC, with the
servo above, the DAC deck's integrators fixed, the threshold run on the
trapezoidal rule and the table filled from the six-unit sweep; model fed
from the schematic cells with integrator 1's array extracted, three mismatch
samples each) met the sndr row, the worst at 62.60 dB at fast sample 3. The
sfdr row is a stretch row and missed in five runs. Noise and distortion are
signal over each part in the band, in dB.

.. list-table::
   :header-rows: 1

   * - Run
     - SNDR
     - SFDR
     - Quantisation noise
     - Thermal noise
     - Distortion
   * - typical, samples 1 / 2 / 3
     - 63.72 / 64.08 / 64.40
     - 72.99 / 74.93 / 74.62
     - 66.09 / 66.75 / 65.93
     - 70.53 / 69.39 / 71.46
     - 70.44 / 71.93 / 74.34
   * - slow, samples 1 / 2 / 3
     - 63.80 / 63.81 / 64.84
     - 70.71 / 73.94 / 76.45
     - 66.14 / 66.37 / 66.62
     - 72.50 / 69.32 / 70.60
     - 69.30 / 71.68 / 76.31
   * - fast, samples 1 / 2 / 3
     - 63.09 / 63.55 / 62.60
     - 70.62 / 71.60 / 67.76
     - 65.79 / 66.43 / 65.47
     - 69.99 / 69.65 / 71.16
     - 68.95 / 69.75 / 67.23

The six-unit sweep closed within 0.086 % of a unit in every run (closure
-0.021 to +0.086 %), and its unit errors missed the model's by 0.021 to
0.065 % of a unit at worst. In the 19:48 UTC runs, with the first DAC deck
and the table from five pairs, the same bench read 62.32 to 64.58 dB.
With the first servo the clean-clone CI run of 15:24 UTC had read 62.95 to
64.93 dB, fast sample 1's figure resting on a bound for comparator 0.

The margin is thinnest at fast, where 125 C raises the thermal noise. The
ideal loop gives 66.1 to 66.5 dB of quantisation noise in the same
spectrum, so the block terms cost up to 0.7 dB there. The distortion is
mostly HD3 at 990.6 kHz or HD2 at 660.4 kHz. In scratch runs of the model
with typical sample 1's parameters from an earlier bench run (before the
threshold run's CMC start was fixed), which read 72.1 dB of distortion, the
noise-free run read 75.3 dB with ideal thresholds, 72.2 dB with an ideal DAC
and 73.0 dB with ideal OTAs, so the thresholds' spread sets most of it.

The block figures behind the model, over the three samples of each corner
(the thresholds from the 20:42 UTC runs, the rest from the runs before the
CI run of 15:24 UTC; the OTA, settling and noise runs did not change
between them, and the DAC unit errors at typical and fast there were
rounded, see above):

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - OTA1 gain at rest / at +-0.21 V per side (dB)
     - 56.2 / 55.3
     - 56.2 / 55.0
     - 55.1 / 53.9
   * - OTA2 gain at rest / at +-0.21 V per side (dB)
     - 54.5 / 53.4
     - 55.0 / 53.5
     - 55.5 / 44.0
   * - integrator 1's residue at the sampling edge
     - 3e-6 to 9e-6
     - 3e-6
     - 1.2e-4 to 1.7e-4
   * - comparator 0 and 5 thresholds (mV)
     - -276.3 to -264.5, 250.9 to 263.0
     - -270.9 to -264.7, 249.9 to 263.3
     - -276.7 to -264.2, 249.5 to 262.3
   * - DAC unit errors against their mean (%)
     - -0.30 to +0.23
     - -0.22 to +0.24
     - -0.21 to +0.24
   * - kT/C and OTA1 noise per half-period, input-referred (uV rms)
     - 271 and 238
     - 228 and 197
     - 328 and 298

OTA1's DC figures agree with ota_dc at typical without mismatch (56.25 dB
at rest, 55.05 and 55.63 dB at +-0.21 V per side). OTA2 at fast loses 11 dB
at 0.21 V per side in the DC run, which ota_dc does not check because it
measures OTA2 at rest only. The model bench now prints each OTA's peak
output swing during the tone and its gain there (out1_peak_mv,
ota1_gain_peak_db, out2_peak_mv, ota2_gain_peak_db), taken at the end of each
half-period. We take OTA2's output there to be V = X2 - lambda b3 D, X2 with
the b3 branch's step, as the architecture's loop equations give it. In the
20:42 UTC runs V peaked at 182 to 189 mV per side, where OTA2's sweep gives
53.6 to 54.0 dB at typical and slow and 45.4 to 45.8 dB at fast; X1 peaked
at 194 to 196 mV per side, where OTA1 keeps 54.0 dB or more. OTA2's 1 um sinks against OTA1's 2 um are the first suspect; no
change to OTA2 has been tried, because each one reruns every row of the
loop. The model itself applies OTA2's error at X2 and not at V.

Comparator 0's threshold sits 14 to 27 mV below its design value in every
run and comparator 5's 0 to 13 mV above it, and comparators 1 and 4 spread
outwards by 3 to 19 mV as well, so the thresholds widen about in proportion
to their design values: the three pairs' summed spans over their design
spans (900 mV) come out at 1.050 to 1.071 in the nine 19:48 UTC runs. OUT2's common mode
sat 3 to 13 mV below 0.6 V at the strobes of those runs, and the quantizer
bench found each millivolt of common-mode error moving the outer thresholds
by up to two, which would fit; no run has tested that cause alone. The OTA1 noise estimate comes out at about three quarters
of the kT/C power, where the budget assumed half.

The planted fault tests/faults/quantizer_copied_threshold.patch (comparator
3 wired with comparator 2's threshold pair) read 57.82 dB of SNDR and
60.48 dB of SFDR in a patched copy at typical without mismatch (signoff sim
of the model bench), and the threshold run found comparator 3 at -48.5 mV.

Cost
----

With the first servo, nine runs took 214 to 249 s each beside other
simulations on the machine, against a target of 3 minutes; in typical
sample 1 the parts were the OTA sweep 2 s, the DAC units 13 s, the noise run
2 s, the settling run 38 s, the threshold run 145 s, Icarus 17 s and the two
spectra 3 s. With the servo above, the nine runs of 19:48 UTC took 186 to
221 s each, eight at a time on the machine's eight cores, and the threshold
run took 20 to 25 half-periods. Alone, on fast sample 1's deck, it took
120 s for 24 half-periods: 5727 time points and 20727 Newton iterations, 102
of its 113 s in loading the devices. Larger steps were tried on that deck,
each alone: a 0.5 ns step limit stopped with a time step too small at
512 ns (trouble node vrefp), no limit at 12 ns, and a truncation tolerance
of 12 at 562 ns (trouble node clk); a tolerance of 20 ran through in 77 s.
Because which setting stops changes from deck to deck (design note on the
clock-edge stop), none was kept. The trapezoidal rule in place of gear
(same deck, alone) took 13739 Newton iterations instead of 20727 and read
the same strobes, and the threshold run now uses it. In the clean-clone CI
runs of 20:53 and 22:18 UTC the nine model runs took 111 to 158 s each,
eight simulations at a time, within the target of 3 minutes. The bench's
``minutes`` is 6.

What the model leaves out
-------------------------

The b2 and b3 units of integrator 2's array are ideal, because their errors
are shaped by the first integrator. OTA2's noise, reference and clock noise,
and the level dependence of integrator 1's settling are not modelled (the
residue is taken at the largest step). Each block deck is its own netlist,
so a mismatch sample draws other values for the same device than mod_dc's
whole-modulator netlist does with the same seed.
