# Telemetry delta-sigma ADC: datasheet

The telemetry ADC digitises rail voltages and current-sense signals of a
power-management chip on IHP SG13G2. It is a second-order, double-sampling
switched-capacitor delta-sigma modulator with a 7-level quantizer, followed by
a control block that corrects the DAC's unit errors through a seven-entry
table. A 20 MHz clock is sampled on both phases, so the modulator runs at
40 MS/s, and the 1 MHz signal band gives an oversampling ratio of 20. The
decimation filter is not part of this IP.

The first integrator's DAC is a fully floating bilinear branch. One
capacitor pair serves both half-periods, so a gain difference between two
sampling paths cannot fold quantisation noise from near 20 MHz down to DC.
The six DAC units are cap_cmim capacitors of 75 fF, drawn common-centroid
with the input capacitors in one array.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply and ground |
| VDDH | supply | 3.0 to 3.6 V | level shifters and the gates of the high-voltage switches |
| INP, INN | analog input | 0.6 V +- 0.3 V each | differential input, full scale +-0.6 V |
| VREFP, VREFN | analog input | 0.9 V, 0.3 V | references, shared with a second channel |
| VCMI | analog input | 0.6 V | input common mode, shared |
| CLK | input | VDD logic | 20 MHz sampling clock, shared |
| TEST_SHORT | input | VDD logic | shorts the input to VCMI in test mode (from dsadc_ctrl) |
| TEST_RESET | input | VDD logic | resets both integrators at the start of a chop state (from dsadc_ctrl) |
| FORCE_EN[5:0], FORCE_VAL[5:0] | input | VDD logic | forces DAC units in test mode (from dsadc_ctrl) |
| Q1[5:0], Q2[5:0] | output | VDD logic | thermometer codes of the two half-periods, both changing on the falling CLK edge; Q2 is the half-period that ends on the rising edge and comes first in time, Q1 the one that ends on the falling edge |

The control block dsadc_ctrl is clocked by CLK with an active-low reset and
samples Q1 and Q2 on the rising edge. Its register bus and its corrected
output codes are described under "Control and correction".

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| VDDH | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 125 | C |
| Clock frequency | | 20 | | MHz |
| Sample rate (both phases) | | 40 | | MS/s |
| Signal band | | | 1 | MHz |
| Differential input full scale | | +-0.6 | | V |
| Source impedance used in the benches | | 1 | | kOhm |
| References in the benches | | 20 Ohm with 100 pF | | |

## Performance

Each figure names its source: the whole modulator or a block as transistors
(schematic netlists with estimated wire loads, integrator 1's DAC array from
its extracted layout, capacitance only), or the real-number model fed from
block simulations at the same corner and mismatch sample. Three values list
the typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case passives)
and fast (ff, 1.32 V, 125 C, best-case passives) corners in that order. The
figures come from the clean-clone CI run of 2026-12-22 at 06:04 UTC on the
design as it stands, except where a row names another run.

| Parameter | Condition | Figure | Limit | Source |
|---|---|---|---|---|
| SNDR after correction | -3 dBFS, 330.2 kHz, 1 MHz band, 3 mismatch samples | 63.72 to 64.40, 63.80 to 64.84, 62.60 to 63.55 dB | at least 62 dB | model |
| SFDR after correction | as above | 72.99 to 74.93, 70.71 to 76.45, 67.76 to 71.60 dB | at least 72 dB (stretch, missed in 4 of 9 runs) | model |
| Dynamic range | SNDR = 0 dB extrapolated from -60 dBFS, no mismatch | 68.5, 69.2, 67.6 dB | | model (design note on the model records) |
| DC error before correction | -0.7, 0.1 and 0.8 FS, worst point | 0.177, 0.177, 0.208 % FS | at most 1 % FS | whole modulator, transistors |
| DC error before correction | -0.95 to +0.95 FS, worst point, no mismatch | 0.240, 0.240, 0.272 % FS | | model (design note on the model records) |
| DC error in mismatch | 0.8 FS, typical, 3 samples | 0.082, 0.145, 0.013 % FS | at most 1 % FS | whole modulator, transistors (design note on the DC records) |
| Power, VDD and VDDH | typical, converting | 1.592 mW | at most 5 mW | whole modulator, transistors |
| Test-mode reading against the unit's charge | unit 4 against unit 5 with HOLD set, 2 samples | 0.019 / 0.003, 0.059 / 0.092, 0.020 / 0.040 % of a unit | at most 0.2 % | whole modulator, transistors, logic co-simulated |
| OTA DC gain | worst of OTA1 at rest and at +-0.21 V per side and OTA2 at rest | 54.4, 54.9, 52.8 dB | at least 50 dB | ota_dc, transistors |
| Integrator 1 settling to 0.1 % | largest loop step, -40 / 125 C | 9.9 / 14.6, 11.0 / 14.8, 8.4 / 13.0 ns | at most 20 ns | int1_settle, transistors, extracted array |
| Comparator offset, sigma | 30 samples, untrimmed | 3.97, 3.87, 4.58 mV | at most 8 mV | comp_offset, transistors |
| Effective thresholds, worst error | OTA2 driving the ladder and six comparators at the strobe | 3.8, 3.8, 5.0 mV | at most 10 mV | quantizer, transistors |
| OTA overshoot | differential and common-mode step in the integrator | 0.096, 0.096, 0.094 % | at most 10 % | ota_step, transistors |
| Bias start-up error | 5 us after a 1 us and a 100 us supply ramp | 0, 0, 0 % | at most 2 % | bias_start, transistors |
| Logic setup / hold slack | routed, slow and fast Liberty corners, 5 % derate | 12.99 / 0.081 ns worst | at least 0 ns | logic_flow, routed and extracted |

The dynamic range and the DC error over the whole input range come from
`make model-records` of 2026-12-21, 23:34 UTC, and the curves below from
`make plots` right after it.

The specification's limits that are not met, and every part not yet built or
checked, are listed in the project's open items (signoff/pending). The
ones that matter to a user of the IP are:

- The DAC's reference switches of integrator 1 connect up to 0.29 ns after
  the samplers' switches at slow, against the project's own limit of 0.2 ns.
  The loop's figures above include this skew.
- The six-unit sweep of the test mode with the HOLD bit that it needs fills
  the table in every model run and closes within 0.09 % of a unit. On
  transistors it has run once, at typical without mismatch, where every
  reading lay within 0.051 % of a unit of its charge bench and CLOSURE read
  one count (design note on the transistor sweep). In CI the test-mode
  bench reads unit 4 against unit 5 with HOLD set, the row above.
- OTA1 loses gain at its peak swing at 1.08 V and 125 C with fast or slow
  devices (44.5 dB), a combination outside the three corners above.
- At the fast corner OTA2 gives 45.4 to 45.8 dB at the 182 to 189 mV per
  side that the model puts on its output at the peak of a -3 dBFS tone,
  against 50 dB; the model carries this into the SNDR above.
- With mismatch the quantizer's thresholds spread outwards by about 5 to
  7 % of their design values in the model bench's threshold runs, up to
  27 mV at the outer ones; the SNDR above includes it.

## Curves

![Output spectrum](spectrum.png)

The corrected output spectrum of the model at the typical corner without
mismatch (`make plots`, 65.2 dB SNDR), 65536 points with a Hann window. The tone sits at 330.2 kHz, so its
second and third harmonics fall inside the band at 660.4 kHz and 990.6 kHz.
Above the band the noise rises steeply, because the second-order loop
shapes the quantisation noise out of the band.

![DC transfer error](dc_error.png)

The mean-code error against a DC input before correction. The lines are the
model at each corner without mismatch (make model-records), and the points
are the whole modulator as transistors at the three DC inputs (clean-clone
CI run of 22:18 UTC). The error steps with the input because the mean of 64
codes under a triangular window resolves about 0.03 % FS.

![Integrator 1 settling](settling.png)

Integrator 1 after the loop's largest step at the slow corner and 125 C, on
the extracted DAC array. The error falls inside 0.1 % of the step 14.8 ns
after the sampling phase rises, against 20 ns available.

![DAC array layout](dac_array_layout.png)

Integrator 1's DAC array as drawn: the twelve DAC and twelve input
capacitors in one common-centroid array with a ring of dummies, and the
switches in rows beside it.

## Control and correction

dsadc_ctrl samples Q1 and Q2 on the rising CLK edge and puts out the corrected
codes DOUT1 and DOUT2 one clock later. DOUT2 comes before DOUT1 in time, as Q2
before Q1. A decimation filter that takes them in the other order folds the
quantisation noise near 20 MHz into the band. The number of ones in each code
(0 to 6) selects an entry of the seven-entry table, which resets to the ideal
levels (2c - 6) x 2048 for level c. A production tester fills the table from
the test mode:

1. Write CTRL with TEST_MODE and HOLD set. The input is shorted to VCMI.
2. Write CMD bit 1 to start a sweep, and poll STATUS until DONE is set
   (624 clocks, 31.2 us).
3. Read the six unit errors through ERROR_SEL and ERROR, and check that
   CLOSURE is near zero. A reading counts 4656 per unit of charge, so a unit
   0.1 % larger than its reference reads about 5.
4. Each reading is the charge difference of a unit and its neighbour, so
   the chain of six gives every unit's error e against the mean of the six.
   The six readings close around the ring: take a sixth of CLOSURE from
   each before chaining them (the least-squares fit).
   With c ones in the code, units 0 to c - 1 are high, and the level of code
   c is 2048 x (the sum of 1 + e over the high units minus the same sum over
   the others), rounded. Write the seven levels to TABLE.
5. Clear TEST_MODE.

The register map is in the README's section on the control logic.
