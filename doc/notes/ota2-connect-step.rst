OTA2's summing node steps at the connect edge at fast
=====================================================

What we saw
-----------

With the DAC's reference plates and the samplers' plates now connecting
within 0.1 ns of each other, the whole modulator at fast (-0.7 FS, scratch
copy of mod_dc, schematic) still shows OTA2's differential summing node step
by 174 mV (median over 76 connect edges, largest 241 mV) within 0.25 ns of
P1H or P2H, then recover in about 2 ns. The design before the change, with
the DAC 0.36 ns ahead, gave the same 175 mV. At slow the step is 64 mV. OTA1's
summing node does improve at fast, from 222 mV to 107 mV.

About 2.3 ns before the edge, right after the strobe, OTA2's summing node
also moves by about -60 mV differential and its common mode falls by about
170 mV. That is the comparators' kickback through Cint2 ("Design review of the
architecture", Review of the first landing, R3-1), and it has recovered only
partly when the transfer starts.

Cause
-----

The step is the charge that one transfer brings to OTA2's summing node,
shared over the capacitance on that node before OTA2 can answer. We have
not split it in a bench; the figures below are an estimate from the drawn
capacitor sizes at about 1.5 fF/um2 of MIM.

On each side the summing node carries Cint2 (14.09 um square, about
300 fF), the sampler2 capacitor that connects (17.27 um square, about
450 fF), six DAC units of dac_array2 (4.51 um square, about 30 fF each)
and OTA2's input pair (150u/0.3u), in all about 1.2 to 1.3 pF. At -0.7 FS
X1 swings by up to 0.2 V a side, so sampler2 alone brings up to about
90 fC, and the DAC units up to about 55 fC more. Shared over 1.25 pF that
is 70 to 115 mV a side, or 140 to 230 mV differential, which brackets the
174 mV median and 241 mV largest step seen. At fast and 125 C the switches
close within a fraction of a nanosecond, so the whole charge lands before
OTA2 moves. At slow their on-resistance and slower edges spread it over a
time that OTA2 partly follows, and the step is 64 mV. OTA1's step halved
with the skew fix because its input and DAC charges cancel when they arrive
together, while OTA2's charge is set by X1, which carries the loop's
quantisation error and does not cancel within one transfer.

Status
------

Closed as the ordinary step of a switched-capacitor integrator at its
connect edge. What the step could spoil is covered by rows that are met at
fast: the quantizer bench drives the comparators from OTA2 after a real
transfer and holds every effective threshold within 10 mV (5.54 mV at fast),
and dc_tracking holds the mean code within 1 % FS.
