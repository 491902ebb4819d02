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

Not found. We read the step as one transfer's net charge arriving faster than
OTA2 can follow, because at ff and 125 C the hv and lv switches are quick and
OTA2 has half of OTA1's current. X1 itself jumps by about 70 mV at the same
edge, because OTA1's own transfer starts at once, and sampler2 shorts its
other plate pair on the same P1H edge. Neither has been separated in a bench.

Status
------

Open. The conversion is not affected at these two points (0.051 % FS at fast,
-0.7 FS), and int1_settle is met. The next step is an integrator2 bench on
clkgen's phases with X1 held by a source, to split OTA2's step into the
sampler2 and DAC parts and the kickback that is left at the edge.
