Start-up device left on
=======================

What we saw
-----------

The first bias cell gave a core current of 13 uA instead of 7 uA at typical,
and more at ss and -40 C than at 125 C, the opposite of what a constant-gm
core does.

Cause
-----

The start-up pull-up (0.5u/10u pMOS with its gate at VSS) was stronger than
the sense device (2u/0.5u nMOS on NB) could overcome, so the start-up node
stayed at 0.4 to 0.5 V and the kick transistor kept pulling 2 to 10 uA out of
PB in normal operation.

Fix
---

The pull-up is now 0.3u/20u and the sense device is four 10u/1u fingers,
like the core's diode. In operation the start-up node sits below 15 mV at
every corner and the kick transistor carries less than 0.1 uA. bias_start
shows the cell up within 5 us of both supply ramps at typical, slow and fast.

Note that on these ramps the core also came up with the kick transistor
removed, so bias_start shows that the cell starts but not that the start-up
branch is needed.

Later change
------------

The constant-gm core and this start-up branch were removed when the bias
became threshold-referenced (see Bias current spread over corners). The new
loop starts from the VBPC divider's current.
