VBN replica accuracy
====================

What we saw
-----------

The CMFB refreshes its capacitors to VCMO - VBN, so in steady state the
output common mode misses VCMO by exactly CMC - VBN. With the first replica
CMC settled 13 to 50 mV away from VBN.

Cause
-----

The replica mixed 5 um and 12 um fingers with the OTA's 10 um ones and did
not copy the split between fixed and CMC-driven sinks, so its current ratio
was off by several percent. The CMC-driven part of the sinks has about
1 mS of transconductance in all, so each microampere of error costs about
1 mV.

Fix
---

The replica is now one fifth of an OTA half, finger for finger: two tail
fingers through three input-type fingers at VCMX, one source finger and its
cascode, the nMOS cascode, four fixed-sink fingers fed by their own copy of
the VBNF generator, and two of the 2u/1u CMC fingers whose gate is VBN. CMC
and VBN then agree within 2 mV at typical and slow and 6 mV at fast at the
operating point, and OTA2's common-mode error in ota_dc stays within 5 mV.

Later change
------------

The CMFB share of the sinks became five denser 2u/1u fingers per side, and
the replica keeps one of them (see Replica cascode headroom).
