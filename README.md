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
[bias] --> OTA bias voltages, VCMX, VCMO
```

RESULTS_TABLE

## Using it

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make convert VIN=0.1` | converts one DC input (in full-scale units, -1 to +1) with the whole modulator as transistors at the typical corner and prints the mean code's error and the power |
| `make test` | builds the netlists and the logic, runs the measurement scripts' tests, then `signoff run` on every configuration in signoff/; this is the command that `.ci/run` calls |

Both need the tools of the machine's EDA image: ngspice 45, xschem, Icarus
Verilog, tclsh and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`).
`make logic-sim` runs the test-mode logic around the real-number model over
many random unit errors.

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
| spice/ | integrator1, integrator2, quantizer and dsadc, hand-written SPICE above the cells |
| benches/ | ngspice decks, one per bench, and the test-mode bench's logic wrapper |
| rtl/ | dsadc_ctrl, the control logic (SystemVerilog) |
| model/ | the real-number SystemVerilog model of the modulator |
| tb/ | the logic's testbench around the model |
| scripts/ | Tcl measurements that the benches run after ngspice |
| tests/ | tests of the measurement scripts |
| doc/ | design review, design notes and the failures met, with cause and fix |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

COST_SECTION
