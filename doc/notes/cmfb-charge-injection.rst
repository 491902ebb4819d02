Charge injection into the CMFB references
=========================================

What we saw
-----------

In the first ota_dc runs OTA2's output common mode sat 65 to 105 mV below
VMID, and VBN and VMID showed spikes of up to 270 mV at the clock edges.

Cause
-----

Every CMFB refreshes its capacitors from VCMO (or VMID) and VBN at each
phase. In that bench VMID came through 7.5 kohm with no capacitance, and VBN
had none either, so each refresh and each switch edge pulled the reference
itself, and the capacitors were refreshed to a wrong level. The hv switches
(0.5u/0.45u, 3.3 V of gate swing) also carried enough channel charge to move
a floating 10 fF plate by about 100 mV.

We also tried keeping the bottom plates on CMC and switching only the top
plates. That version has no DC reference at all, because a periodic plate
voltage moves no net charge into CMC, and we dropped it.

Fix
---

The switches are 0.3u/0.45u, the bias cell puts 2 pF on VBN and on VCMO, and
the benches give VMID a 2 pF cap_cmim, as the ladder's centre tap will need.
OTA2's common-mode error in ota_dc is then -0.7 mV at typical, -0.4 mV at
slow, -4.7 mV at fast and -1.8 mV at slow and 125 C.
