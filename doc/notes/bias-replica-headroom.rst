Replica cascode headroom
========================

What we saw
-----------

After the bias core was replaced (see Bias current spread over corners),
ota_dc at the fast corner gave an OTA2 common-mode error of -9.5 mV, against
-4.7 mV before and 5 mV allowed.

Cause
-----

The replica's output node is VBN itself, so its nMOS cascode (M11) has VBN
on its drain. With the lower current density at ff and 125 C the ten 2u/1u
CMC fingers per side needed only 0.28 V, and M11 was left with 47 mV of
drain-source voltage. The replica's folding node then sat at 0.245 V while
the OTA's sat at 0.304 V, so the replica's sinks carried less current and VBN
came out 9 mV above the CMC level that the OTA needed.

Fix
---

The CMFB share of the sinks is now five 2u/1u fingers per side and the
replica keeps one of them, still one fifth of an OTA half. The denser
fingers lift VBN to 0.37 to 0.52 V, which keeps M11 saturated. The OTA2
common-mode error is -0.6 mV at typical, -0.2 mV at slow, -3.9 mV at fast
and -1.6 mV at slow and 125 C.

We also tried two other ways, and both were dropped.

- Five 2u/2u fingers lifted VBN to 0.45 to 0.56 V and cut the error below
  0.4 mV, but their saturation voltage (0.25 V at ss and 125 C) exceeded the
  folding node's 0.22 V, and ota_dc lost about 1 dB at typical, 2 dB at
  slow and 3 dB at slow and 125 C.
- A source follower from a separate replica output to VBN matched CMC within
  1.6 mV at the operating point, but gave +4.3 to +4.8 mV in ota_dc. The
  follower sources the CMFB's refresh charge easily and sinks it only through
  its bias finger. Its 0.42 V shift at ss and -40 C also pushed the replica's
  pMOS cascode out of saturation.
