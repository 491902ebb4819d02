# Telemetry delta-sigma ADC on IHP SG13G2

This IP is the telemetry ADC of a power-management chip. It digitises rail
voltages and current-sense signals with a second-order, double-sampling
switched-capacitor delta-sigma modulator and a 7-level quantizer. A 20 MHz
clock is sampled on both phases, so both integrators update at 40 MS/s, and the
1 MHz band gives an oversampling ratio of 20. The first integrator's DAC is a
fully floating bilinear branch: one capacitor serves both half-periods, so no
gain difference between two sampling paths can fold the quantisation noise near
20 MHz down to DC ("A 8 mW 72 dB ΣΔ-modulator ADC with 2.4 MHz BW in 130 nm
CMOS", Section 2.1). A test mode measures the six DAC units, and a seven-entry
table in the control logic corrects them.

```
             VREFP VREFN                       VREFP VREFN
                  |                                 |
INP/INN --[sampler]--+--[ota+cmfb]--X1--[sampler2]--+--[ota+cmfb]--V--[quantizer]--Q1,Q2--> dsadc_ctrl
  (hv switches)      |   integrator1                |   integrator2      6 StrongARM       (test mode,
                [dac_array] <----- D[5:0] ----- [dac_array2] <------- + rppd ladder        table, bus)
             floating bilinear b1             floating b2, direct b3      |
                     ^                                                     |
                     +---- unit select (comparator bit or FORCE_VAL) ------+
CLK --> [clkgen] --> P1E P2E P1 P2 CMPCK CKR --> [levelshift] --> P1H P2H TSH (VDDH)
P1 P2 and P1H P2H --> [dacphase], one per integrator --> P1D P2D (DAC reference plates)
[bias] --> OTA bias voltages, VCMX, VCMO
```

## Results

The figures below come from the clean-clone `.ci/run` of 2026-12-22 that
started at 06:04 UTC on the design as it stands, on the machine's eight cores
(2288 s of wall time, SIGNOFF PASS for dac_array and SIGNOFF OPEN for dsadc,
exit 0). Transistor figures are on schematic netlists with estimated wire
loads, except integrator 1's DAC array, which every bench simulates from its
extracted layout (capacitance only). The sndr and sfdr figures come from the
real-number model fed from block simulations at the same corner and mismatch
sample. A range lists the typical, slow and fast corners in that order. The
testmode bench reads unit 4 against unit 5 with HOLD set, the path that a
tester takes, and every testmode run read forced_code_misses = 0.

| Row | Limit | Figure | Bench | Status |
|---|---|---|---|---|
| function_typical | at most 1 %FS | 0.177 %FS worst of -0.7, 0.1 and 0.8 FS | mod_dc, typical | met |
| dc_tracking | at most 1 %FS | 0.177, 0.177 and 0.208 %FS (worst DC point at each corner) | mod_dc | met |
| power | at most 5 mW | 1.592 mW | mod_dc, typical | met |
| model_agreement | at most 0.5 %FS | 0.126, 0.095 and 0.126 %FS (worst DC point at each corner) | mod_dc, model against transistors | met |
| testmode_reading | at most 0.2 % of a unit | 0.019 / 0.003, 0.059 / 0.092 and 0.020 / 0.040 % (sample 1 / 2) | testmode, 2 samples | met |
| sndr | at least 62 dB | 63.72 to 64.40, 63.80 to 64.84 and 62.60 to 63.55 dB over 3 samples | model | met |
| sfdr (stretch) | at least 72 dB | 72.99 to 74.93, 70.71 to 76.45 and 67.76 to 71.60 dB over 3 samples | model | missed in 4 of 9 runs, gates nothing |
| ota_gain | at least 50 dB | 54.4, 54.9 and 52.8 dB | ota_dc | met |
| ota_stability | at most 10 % | 0.096, 0.096 and 0.094 % | ota_step | met |
| bias_startup | at most 2 % | 0, 0 and 0 % | bias_start | met |
| int1_settling | at most 20 ns | 9.9 / 14.6, 11.0 / 14.8 and 8.4 / 13.0 ns at -40 / 125 C | int1_settle | met |
| comparator_offset | sigma at most 8 mV | 3.97, 3.87 and 4.58 mV over 30 samples | comp_offset | met |
| logic_bench, logic_reset | 0 checks, 0 outputs | 0 and 0 | logic_sim | met |
| logic_setup_slack, logic_hold_slack | at least 0 ns | 12.99 ns and 0.081 ns, worst of slow and fast | logic_flow, routed and extracted | met |
| logic_route | 0 violations | 0 | logic_flow | met |
| int1_startup (the project's own) | at most 20 mV | 8.4, 7.6 and 11.2 mV, 4 us after the supply ramp | int1_start | met |
| ota1_offset (the project's own) | 3 sigma at most 1.9 mV | 1.50, 1.36 and 1.78 mV over 30 samples | ota1_offset | met |
| effective_thresholds (the project's own) | at most 10 mV | 3.8, 3.8 and 5.0 mV | quantizer | met |
| late_phase_gap (the project's own) | at least 0 ns | 1.26, 1.19 and 1.47 ns | clkgen | met |
| select_margin (the project's own) | at least 0 ns | 1.54, 1.48 and 1.61 ns | clkgen | met |
| levelshift_delay (the project's own) | at most 1 ns | 0.60, 0.85 and 0.51 ns | clkgen | met |
| charge_skew (the project's own) | within +-0.2 ns | +0.08 to +0.17, +0.12 to +0.29 and +0.05 to +0.11 ns | clkgen | missed at slow, pending |

In the same run all four planted faults were caught: the level shifter's narrow pull-down by late_phase_gap (-0.206 ns at slow), comparator 3 wired with comparator 2's threshold pair by the model's sndr (56.5 to 58.4 dB over the nine runs), Q2's window weight one low by logic_bench, and the short DAC unit of the drawn array by dac_unit_spread (signoff/dac_array.toml).

The model bench runs five short block decks (benches/model_*.sp) at the
corner and mismatch sample, fills the correction table through the test mode's six-unit sweep on
the model (closure within 0.086 % of a unit in every run), and
converts a -3 dBFS tone at 330.2 kHz, whose HD3 falls at 990.6 kHz in the
band. mod_dc runs the whole-modulator deck, then the same block decks and the
model at the same DC input, and model_agreement holds the two mean codes
together. The design note on the model bench gives the block figures, the
split into quantisation noise, thermal noise and distortion, and what the
model leaves out. Its OTA noise is an estimate from .noise, because ngspice
has no periodic noise analysis.

The mean code of mod_dc moves in steps of about 0.032 % FS, the triangular
window's resolution: at -0.7 FS it reads 0.1768 % FS at typical and slow and
0.2083 % FS at fast, and the trapezoidal rule moved the typical 0.1 FS point
by one step (0.0379 to 0.0694 % FS). In three mismatch samples at 0.8 FS,
with OTA1 sized for offset and gear, mod_dc read 0.082, 0.145 and
0.013 % FS (design note on the DC records). The test-mode reading and its charge bench run in one ngspice
process, with the control logic co-simulated in Icarus. signoff/pending
gives the reason for every open item. The datasheet (doc/datasheet.md)
collects the figures with the IP's pins, operating conditions and curves.

## Using it

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make convert VIN=0.1` | converts one DC input (in full-scale units, -1 to +1) with the whole modulator as transistors at the typical corner and prints the mean code's error and the power |
| `make test` | builds the netlists and the logic, runs the measurement scripts' tests, then `signoff run` on every configuration in signoff/; this is the command that `.ci/run` calls |

Both need the tools of the machine's EDA image: ngspice 45, xschem, Icarus
Verilog, tclsh, Magic, Netgen, KLayout and the IHP SG13G2 kit under `PDK_ROOT`
(default `/opt/pdk`). Other targets run what CI does not:

| Command | What it does |
|---|---|
| `make layout` | draws integrator 1's DAC array with Magic into build/layout/ |
| `make logic-sim` | the test-mode logic around the real-number model over 200 random unit errors |
| `make logic-lockstep` | the transistor test-mode bench's tester with HOLD clear on the logic and on the previous logic (commit 090a775), compared clock by clock |
| `make dc-records` | mod_dc at 0.8 FS in three mismatch samples and at +-0.95 FS at slow (records/dc_records.toml) |
| `make crossings` | each block's short bench at the crossings of the ranges (records/crossings.toml) |
| `make testmode-sweep` | the test mode's six-unit sweep with HOLD set, whole modulator as transistors at typical, each reading against its pair's charge bench (records/testmode_sweep.toml, about 90 minutes) |
| `make model-records` | the model bench's block runs at each corner, then the model's DC transfer error from -0.95 to +0.95 FS and its SNDR from -80 to 0 dBFS (records/model_records.toml) |
| `make plots` | the datasheet's curves (doc/*.png) from fresh runs of int1_settle and the model bench, the model records and the last `make test`; installs Debian's gnuplot-nox when gnuplot is missing |

The test mode reads one unit against another as an incremental converter:
each of its two chop states resets both integrators through the intreset
cells, then weights 96 half-periods of the free units' codes with a falling
window. The design note on the incremental reading gives the sequence and
its scatter.

## Control logic

dsadc_ctrl (rtl/dsadc_ctrl.sv) runs on CLK with an active-low reset. It
samples Q1 and Q2 on the rising edge, half a period after the comparators'
retiming latches change them, and puts out the corrected codes DOUT1 and DOUT2
one clock later. DOUT2 comes before DOUT1 in time, as Q2 before Q1. A
decimation filter that takes them in the other order folds the quantisation
noise near 20 MHz into the band. Each code's level (the number of ones, 0 to
6) selects an entry of the correction table. The table resets to the ideal
levels, (2c - 6) x 2048 for level c, and a tester overwrites it over the
register bus. A bus access takes one clock with BUS_SEL asserted. Writes take
effect on the rising edge, and reads are combinational.

In test mode the input is shorted to VCMI and one unit is read against a
reference unit. Each chop state holds both integrators at zero for two clocks
(TEST_RESET), then weights 96 half-periods of the four free units' codes by
96 down to 1, so a state takes 52 clocks and a reading of two states 104
clocks (5.2 us). A reading counts 4656 per unit of charge difference, so a
unit 0.1 % larger than its reference reads about 5. A sweep reads every unit
against its neighbour (unit k against k + 1, and unit 5 against unit 0) in
624 clocks and leaves the six readings in the unit-error registers. In a
healthy sweep the six sum to nearly zero, and CLOSURE shows that sum.

| Address | Register | Field | Meaning |
|---|---|---|---|
| 0 | CTRL | bit 0 TEST_MODE | shorts the input (TEST_SHORT) and enables the commands |
| | | bit 1 CHOP4 | four chop states (order + - - +) instead of two |
| | | bits 4:2 UNIT | unit of a single reading |
| | | bits 7:5 REF | reference unit of a single reading |
| | | bit 8 HOLD | forces the free units to a balanced code during each reset |
| 1 | CMD (write) | bit 0 | starts one reading of UNIT against REF |
| | | bit 1 | starts a sweep of the six units |
| 2 | STATUS (read) | bit 0 BUSY, bit 1 DONE | DONE clears at a start and is set when the reading or sweep ends |
| 3 | READING (read) | bits 15:0 | last reading, signed |
| 4 | ERROR_SEL | bits 2:0 | unit-error register that ERROR shows |
| 5 | ERROR (read) | bits 15:0 | last reading with that unit as UNIT, signed |
| 6 | CLOSURE (read) | bits 15:0 | sum of the six unit-error registers, signed, saturated |
| 8 to 14 | TABLE | bits 15:0 | output value of code level 0 to 6 (address 8 + level), signed |

The addresses are defined once, in the package dsadc_regs
(rtl/dsadc_regs.sv). The logic, its testbenches, the transistor bench's tester,
the model bench and the flow all compile it ahead of the files that use it.

A production tester sets TEST_MODE and HOLD, starts a sweep, polls DONE and
reads the six errors and CLOSURE. Without HOLD only the pair of units 2 and 3
reads well in the model, because for other pairs the free units toggle while
the integrators are held and release each chop state on a different code
(design note on readings of off-centre pairs). The transistor test-mode bench
therefore reads unit 4 against unit 5 with HOLD set, one of the pairs that
needs it, and `make testmode-sweep` runs the whole sweep on transistors
outside CI. With HOLD clear the logic behaves exactly as the register map
before HOLD did, which `make logic-lockstep` checks clock by clock.

The logic bench (`make logic-bench`, signoff's logic_sim) runs dsadc_ctrl
around the real-number model. It checks the reset, the register bus and
table read-back, the corrected codes against a written table over the whole
input range, and 700 readings over seeded unit errors (0.1 % sigma, offsets up
to 1 % FS). Each reading must equal the bench's own weighted sum of the
model's codes and lie within 0.1 % of a unit of the known errors. It takes
under a minute.

The flow script (`make logic-flow`, signoff's logic_flow) takes the logic
through the kit's stock OpenROAD flow on two threads and times the routed
block with its extracted parasitics, in one session for each of the kit's
Liberty corners (slow at 1.08 V and 125 C, fast at 1.32 V and -40 C), with a
5 % derate. Q1 and Q2 are constrained to change 0.33 to 4 ns after the falling
edge, from the quantizer and clkgen benches of the clean-clone CI run. The
worst setup path runs from Q1 into the unit-error registers, and the worst
hold path from the bus into the table. The violations are those of the
detailed router, the antenna check and the kit's KLayout deck without its
density rules, which hold over the whole chip once it is filled. The block
alone fails 14 of those (global and window densities of every layer from
Activ to TopMetal2, first flow run). In the run below the flow and its
KLayout check took 10.0 minutes, against a target of 10.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| logic_bench | 0 failed checks | 0 of 700 readings, the bus, the reset table and 400 clocks of corrected codes (readings miss by 0.013 % of a unit rms, 0.060 % worst) | signoff sim logic_sim | met |
| logic_reset | 0 unknown outputs | 0 of 7 ports and 16 registers | signoff sim logic_sim | met |
| logic_setup_slack | at least 0 ns | 12.99 ns at slow, 17.54 ns at fast | signoff sim logic_flow, routed and extracted | met |
| logic_hold_slack | at least 0 ns | 0.272 ns at slow, 0.081 ns at fast | signoff sim logic_flow, routed and extracted | met |
| logic_route | 0 violations | 0 (router, antennas, KLayout) | signoff sim logic_flow, routed | met |

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of this repository. `make test` runs it on each
configuration in signoff/. Only a run whose last line is SIGNOFF PASS is signed
off. A run that ends SIGNOFF OPEN has failed only on items listed in
signoff/pending, which holds every figure not yet met and every row, cell and
planted fault not yet built, each with its reason.

signoff/dsadc.limits.toml is an exact copy of the locked limits. Every figure
is judged at the typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case
passives) and fast (ff, 1.32 V, 125 C, best-case passives) corners unless its
row names fewer.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics |
| layout/ | the Magic script that draws integrator 1's DAC array, and the script of its picture |
| spice/ | integrator1, integrator2, quantizer and dsadc, hand-written SPICE above the cells |
| benches/ | ngspice decks, one per bench, and the test-mode bench's logic wrapper |
| rtl/ | dsadc_ctrl, the control logic, and dsadc_regs, its register addresses (SystemVerilog) |
| flow/ | the control logic's timing constraints for the OpenROAD flow |
| model/ | the real-number SystemVerilog model of the modulator |
| tb/ | the logic's testbench around the model |
| scripts/ | Tcl measurements that the benches run after ngspice |
| tests/ | tests of the measurement scripts |
| doc/ | the datasheet and its curves, the design review, and design notes on the failures met, with cause and fix |
| doc/plots/ | the gnuplot scripts and data converters behind the datasheet's curves (`make plots`) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| records/ | configurations of the runs made outside CI |
| tests/faults/ | the planted faults, each a patch that signoff applies to a copy |

## Drawn layout

Integrator 1's DAC array is drawn (`make layout`) and signed off on its own
by signoff/dac_array.toml: zero DRC errors in the kit's KLayout deck, an LVS
match, and the row dac_unit_spread on the extracted netlist. That row is the
project's own. Its figures and the floorplan are in the design note on the
array's layout. Every bench of signoff/dsadc.toml simulates the array from its
extracted capacitance (the [[cell]] entry for dac_array). Only integrator 1's
array is drawn; the other cells are schematics with estimated wire loads.

| Row | Limit | Figure | Bench | Status |
|---|---|---|---|---|
| dac_unit_spread | at most 0.1 % | 0.015, 0.018 and 0.030 % | dac_units, extracted | met |

In the clean-clone run above, `signoff run signoff/dac_array.toml` ended
SIGNOFF PASS, its planted layout fault caught, in about three minutes.

## Cost of verification

CI has to land on a machine with two cores within 120 minutes, so it is
budgeted in core-minutes, the user and system time of the whole `.ci/run`:
at most 180, and at most 30 minutes of wall time on eight cores. `.ci/run`
prints the total from its shell's `times` and splits it by bench, check and
planted fault with scripts/ci_cost.tcl. That script reads the kernel's
process accounting (Debian's acct package, which `.ci/run` installs when
`accton` is missing), which gives every process's own CPU time when it
exits, and a watch on the run folders names the bench of each process.

The whole modulator as transistors (about 900 MOS devices and the kit's
capacitors and resistors) is the binding cost. mod_dc runs 96 half-periods and
testmode 248, one ngspice thread each, with KLU, reltol 1e-3, the trapezoidal
rule, a breakpoint-free clock and a 0.25 ns step limit, for the reasons in the
design note on the clock-edge stop. In the signoff sim run of mod_dc at
typical and 0.1 FS of 2026-12-21, 20:02 UTC, ngspice's rusage counted about
143 accepted and 26 rejected time points per half-period and 673 Newton
iterations, and device evaluation took about 90 % of the time.

Core-minutes of the clean-clone CI run of 06:04 UTC on eight cores, from the
process accounting. That run's own total line printed 0.0, because `times`
ran in a pipeline's subshell, so its total below is the accounting's sum over
the run's process tree, taken afterwards with the same script. `.ci/run` now
reads `times` in its own shell.

| Bench, check or fault | ngspice runs | Core-minutes |
|---|---|---|
| testmode | 6 | 94.7 |
| mod_dc (transistors, then the model's block runs and the model) | 54 | 77.0 |
| int1_start | 3 | 14.4 |
| fault quantizer_copied_threshold (the model bench, nine runs) | 45 | 11.6 |
| comp_offset | 90 | 10.0 |
| model | 45 | 8.9 |
| quantizer | 3 | 8.7 |
| int1_settle | 6 | 5.9 |
| logic_flow | 0 | 5.6 |
| dac_array's configuration (DRC, LVS, dac_units, its fault) | 6 | 3.8 |
| ota_step, fault levelshift_narrow_pulldown, clkgen, ota_dc, ota1_offset | 101 | 5.9 |
| fault logic_window_weight, bias_start, logic_sim | 3 | 0.8 |
| build, script tests and signoff itself | | 0.6 |
| whole run | | 247.9 |

The run took 2288 s of wall time: 1890 s in dsadc's spec check, 394 s in
its three planted faults, during which no more than two simulations ran
when looked at, and the build before. It misses both the 180 core-minutes and the 30 minutes
(signoff/pending, ci_cost). The whole-modulator runs alone take 172
core-minutes for 2352 half-periods, 3.8 s of one core a half-period in
testmode and about 4.7 s in mod_dc, where nine simulations shared the eight
cores. The same runs took 370 to 420 s of transient three at a time
(signoff sim of 05:41 UTC) against 520 to 550 s in CI, so a half-period is
dearer on a full machine.

What changed for cost in this round, each measured before and after:

- int1_start looks 4 us after its supply ramp instead of 6, about when the
  summing nodes pass 20 mV at fast. Its transient fell from 398 to 414 s to
  261 to 278 s (signoff sim, slow and fast, then all three corners).
- The clock-edge stop is Newton iterates that run away at a clock event until
  PSP returns NaN, from which ngspice does not recover. Gear at trtol 20 took
  a tenth fewer iterations than the trapezoidal rule at trtol 7 but stopped
  one of nine mod_dc runs, so the benches keep trtol 7 (design note on the
  clock-edge stop).
- A threshold servo cut the quantizer bench from 51 strobes to 16 (163 to
  71 s of one core) but read comparator 0 at -260.4 mV at fast, through
  OUT2's common-mode error from the bench's start, so the 5 mV sweep stays
  (design note on the quantizer bench with a threshold servo).
- Each planted fault already reruns the shortest bench that shows it. The
  copied threshold is the circuit fault that must move a figure of the
  model, and the model bench (about 70 s of one core a run) is the shortest
  bench with a model figure.
- The test-mode wait and mod_dc's 32 settling half-periods stay, because
  OUT2's common mode starts up to 0.19 V off and takes 14 to 36 half-periods
  to let the loop track.

The two-core rehearsal, a clean clone run as `taskset -c 0,1 bash .ci/run`
from 06:48 UTC on the same design, ended with SIGNOFF PASS for dac_array
and SIGNOFF OPEN for dsadc on the listed items alone. It took 7049 s
(117.5 minutes) and printed 224.9 core-minutes: testmode 89.4, mod_dc 63.8,
int1_start 13.1, the quantizer fault 10.7, comp_offset 9.2, model 9.0,
quantizer 8.4, logic_flow 5.8, int1_settle 5.1 and 9.4 for the rest. That is
inside CI's hard limit of 120 minutes by only 2.5 minutes and misses the
target of 100 (signoff/pending, ci_cost).
