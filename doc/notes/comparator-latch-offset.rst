Offset sigma of 8.5 mV from the latch devices
=============================================

What we saw
-----------

The first 30-sample run of comp_offset at typical gave a sigma of 8.5 mV,
against the specification's 8 mV. The distribution had a long tail on one
side: two samples read -32 mV and -27 mV while no sample passed +5 mV.

Cause
-----

We took the worst sample apart by enabling mismatch on a growing prefix of
the netlist, which keeps that sample's draws for the enabled devices. The
input devices (12u/0.5u) gave -9.4 mV, which is a 2-sigma draw. The latch
nMOS pair (2u/0.3u, 5 mV Vt sigma each) gave another -13 mV: its draws were
-8.9 mV and +10.9 mV, and the integration phase divides them by a gain of
only about 1.5, because the input devices run at a large overdrive once the
tail switch is on.

At the outermost threshold only the input devices at 0.725 V carry
appreciable current, so their Vt difference appears twice over in
VP - VN. The input pairs alone give 2.8 times the single-device Vt sigma,
not 2 times.

Fix
---

Input devices 16u/0.5u (8 um2 each), latch nMOS 4u/0.5u and latch pMOS
2u/0.5u. With these sizes comp_offset gives a sigma of 3.99 mV at typical,
3.84 mV at slow and 4.55 mV at fast (30 samples each), around a mean of
-9 to -12 mV that is mostly the signal pair's 5 mV common-mode error. The
larger inputs cost kickback; see comparator-kickback.rst.
