CMC loaded by the long sinks
============================

What we saw
-----------

With CMC on the gates of all sinks (20 fingers of 10u/3u per side) the
output common mode of the integrator bench crept by about 90 mV over 700 ns
after the reset, while the differential gain looked normal.

Cause
-----

The sink gates put about 17 pF on CMC. The CMFB's 150 fF capacitors to the
outputs then move CMC by only about 1 % of an output common-mode step, so the
switched-capacitor loop had almost no grip on the output.

Fix
---

The sinks are split. Two thirds of the current come from the long fixed
sinks, whose gate VBNF is made inside the OTA by one tail-type finger
feeding two sink fingers. The CMFB drives the remaining third through ten
2u/1u fingers per side, about 0.5 pF on CMC in total. The CMFB then couples
about a third of an output step into CMC, and the common-mode kick in ota_step decays
without crossing its starting level at every corner.
