Measuring the charge of one DAC unit
====================================

Unit charge
-----------

A DAC unit of the first integrator is two 7 x 7 um cap_cmim (74.6 fF each
with the perimeter term). When D of the unit is the same in two successive
half-periods, each capacitor moves C (VREFP - VREFN) = 44.8 fC at the
transfer, into one summing node for cap A and out of the other for cap B. The
charge into S1P minus the charge into S1N is therefore 89.6 fC per transfer
and 179.1 fC over two transfers. When D changes between the two half-periods
the unit moves nothing in that transfer, which is the bilinear behaviour. The
cap corners scale this by 0.9 (ff) and 1.1 (ss).

The charge bench of the test mode integrates the current through the unit's
virtual-ground switches, because that is exactly what reaches the integrator.
For unit k these are four sg13_lv nMOS in dac_array, each with its drain on
plate b and its source on a summing node:

.. list-table::
   :header-rows: 1

   * - Instance
     - Plate b of
     - To
     - Gate
     - Sign in q_k
   * - XMSAPk
     - cap A_k
     - S1P
     - P1E
     - \+
   * - XMSANk
     - cap A_k
     - S1N
     - P2E
     - \-
   * - XMSBNk
     - cap B_k
     - S1N
     - P1E
     - \-
   * - XMSBPk
     - cap B_k
     - S1P
     - P2E
     - \+

What did not work
-----------------

``.probe i(...)`` cannot reach these switches. ngspice 45 inserts its probe
sources only into instance lines at the top level of the deck. For
``.probe i(x1.xdac.xm1)`` it warns "Could not find the instance line" and
saves nothing, and the dac_array always sits two levels down (dsadc, then
integrator1).

The PSP operating-point variable ``ids`` can be saved from any depth, but it
is the channel current in the device's internal orientation and is always
positive. Integrated over two transfers of a unit with constant D, it gave
-3.7 fC where 179 fC was expected, because the two halves of each swing
cancelled instead of adding. The variable ``sdint`` of the same device is +1
or -1 with that orientation, and ``ids * sdint`` is the drain-to-source
channel current with its sign.

How to measure
--------------

In the test-mode deck (dsadc instance ``xdut``) save the two variables of the
four switches, build the unit current in the control section and integrate it
over exactly one clock period that starts and ends in a gap, for example from
1 ns after a CLK edge. Unit 2 as an example::

   .save @n.xdut.xint1.xdac.xmsap2.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.xmsap2.nsg13_lv_nmos[sdint]
   .save @n.xdut.xint1.xdac.xmsbp2.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.xmsbp2.nsg13_lv_nmos[sdint]
   .save @n.xdut.xint1.xdac.xmsan2.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.xmsan2.nsg13_lv_nmos[sdint]
   .save @n.xdut.xint1.xdac.xmsbn2.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.xmsbn2.nsg13_lv_nmos[sdint]

   let i_unit2 = @n.xdut.xint1.xdac.xmsap2.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.xmsap2.nsg13_lv_nmos[sdint]
   + + @n.xdut.xint1.xdac.xmsbp2.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.xmsbp2.nsg13_lv_nmos[sdint]
   + - @n.xdut.xint1.xdac.xmsan2.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.xmsan2.nsg13_lv_nmos[sdint]
   + - @n.xdut.xint1.xdac.xmsbn2.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.xmsbn2.nsg13_lv_nmos[sdint]
   meas tran q_unit2 integ i_unit2 from=t_start to=t_end

The expression must not begin with a sign, because the control language
rejects a leading ``+``. Note that any ``.save`` line turns off the default of
saving every node, so the deck must save whatever else it reads. The integral
leaves out the channel charge that a switch takes and returns through its
terminal capacitances when it closes and opens. Against 2 (C_A + C_B)(VREFP -
VREFN) over the two transfers, with an ideal integrator, the integral came out
0.02 % low at typical, 0.2 % low at ss and -40 C, 0.1 % high at ss and 125 C
and 0.9 % low at ff and 125 C. In the same runs the integrator's steps matched
C x V within 0.1 %, and within 0.24 % at ff and 125 C. The missing part is
about the same for every unit and every code, so it drops out of q_k / q_r - 1
to first order.

Check
-----

We ran integrator1 with a one-pole stand-in for the OTA and the kit's
mismatch libraries (typical, seed 7), every D held at 0, and compared each
unit's integral over one clock period with the capacitance that the same run
gave its two capacitors (``@c.xint1.xdac.xcak.c1[capacitance]`` plus that of
``xcbk``). Unit 3 is the reference.

.. list-table::
   :header-rows: 1

   * - Unit
     - q_k / q_3 - 1
     - C_k / C_3 - 1
     - q_k / (2 C_k Vref)
   * - 0
     - +0.175 %
     - +0.169 %
     - 0.9980
   * - 1
     - -0.221 %
     - -0.147 %
     - 0.9972
   * - 2
     - -0.184 %
     - -0.200 %
     - 0.9981
   * - 3
     - 0
     - 0
     - 0.9980
   * - 4
     - -0.100 %
     - -0.083 %
     - 0.9978
   * - 5
     - +0.006 %
     - +0.018 %
     - 0.9979

The integrals follow the capacitor mismatch. The rest (0.07 % of a unit at
most, unit 1) comes from the switches' own mismatch, which the integrator
receives as well, so the charge bench must keep it. The 0.2 % shortfall
against 2 C Vref is common to all units.
