testmode_sweep: the test mode's six-unit sweep with HOLD set and the charge each pair moves
.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/quantizer.spice
.include spice/dsadc.spice
.include benches/modulator.inc

.csparam vsup={vdd}
.csparam period={tclk}

* the input stays connected to a mid-scale source; test mode shorts it inside
vinp inp_src 0 0.66
vinn inn_src 0 0.54
rinp inp_src inp 1k
rinn inn_src inn 1k

vrst rst 0 pwl(0 0 100n 0 100.2n {vdd})

xdut inp inn vcmi vrefp vrefn clk ts trst
+ fe0 fe1 fe2 fe3 fe4 fe5 fv0 fv1 fv2 fv3 fv4 fv5
+ q10 q11 q12 q13 q14 q15 q20 q21 q22 q23 q24 q25 vdd vddh 0 dsadc

* control logic in Icarus; first node of each list is the vector's top bit
aadc [clk rst q15 q14 q13 q12 q11 q10 q25 q24 q23 q22 q21 q20]
+ [dclk drst dq15 dq14 dq13 dq12 dq11 dq10 dq25 dq24 dq23 dq22 dq21 dq20] tobits
.model tobits adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
actl [dclk drst dq15 dq14 dq13 dq12 dq11 dq10 dq25 dq24 dq23 dq22 dq21 dq20]
+ [dts dtrst dfe5 dfe4 dfe3 dfe2 dfe1 dfe0 dfv5 dfv4 dfv3 dfv2 dfv1 dfv0 ddone
+ dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0] null tester
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/testmode_sweep.vvp"]
adac [dts dtrst dfe5 dfe4 dfe3 dfe2 dfe1 dfe0 dfv5 dfv4 dfv3 dfv2 dfv1 dfv0 ddone
+ dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0]
+ [ts trst fe5 fe4 fe3 fe2 fe1 fe0 fv5 fv4 fv3 fv2 fv1 fv0 done
+ r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] tovolts
.model tovolts dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* Channel current of every unit's virtual-ground switches, named as in the extracted array.
* Each unit's XMSAP, XMSBP, XMSAN and XMSBN, by the nets they join (A_SUM or B_SUM to S1P or
* S1N on P1E or P2E):
* unit 0: x68, x41, x113, x130
* unit 1: x67, x40, x89, x15
* unit 2: x66, x39, x87, x191
* unit 3: x65, x14, x164, x190
* unit 4: x64, x13, x163, x189
* unit 5: x123, x12, x162, x188
.save @n.xdut.xint1.xdac.x68.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x68.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x41.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x41.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x113.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x113.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x130.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x130.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x67.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x67.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x40.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x40.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x89.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x89.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x15.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x15.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x66.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x66.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x39.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x39.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x87.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x87.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x191.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x191.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x65.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x65.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x14.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x14.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x164.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x164.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x190.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x190.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x64.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x64.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x13.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x13.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x163.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x163.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x189.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x189.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x123.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x123.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x12.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x12.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x162.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x162.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x188.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x188.nsg13_lv_nmos[sdint]
.save v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
.save v(fe0) v(fe1) v(fe2) v(fe3) v(fe4) v(fe5) v(fv0) v(fv1) v(fv2) v(fv3) v(fv4) v(fv5)
.save v(trst) v(done) v(r15) v(r14) v(r13) v(r12) v(r11) v(r10) v(r9) v(r8) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0)

* 12 clocks of wait, 624 of sweep and 28 of read-back
.tran 25n 33.6u 0 0.25n

.control
* the analog circuit keeps the default trtol, as in the testmode bench
set xtrtol=7
run

rusage trantime traniter tranpoints accept rejected tranloadtime

* Charge of each unit over each state's 96 weighted half-periods, into S1P less into S1N.
* Reading k is unit k against its neighbour, and its states start at the resets' falls 2k + 1
* and 2k + 2.
let half = vsup / 2
meas tran release1 when v(trst)=$&half fall=1
meas tran release2 when v(trst)=$&half fall=2
meas tran release3 when v(trst)=$&half fall=3
meas tran release4 when v(trst)=$&half fall=4
meas tran release5 when v(trst)=$&half fall=5
meas tran release6 when v(trst)=$&half fall=6
meas tran release7 when v(trst)=$&half fall=7
meas tran release8 when v(trst)=$&half fall=8
meas tran release9 when v(trst)=$&half fall=9
meas tran release10 when v(trst)=$&half fall=10
meas tran release11 when v(trst)=$&half fall=11
meas tran release12 when v(trst)=$&half fall=12
let end1 = release1 + 2.4e-6
let end2 = release2 + 2.4e-6
let end3 = release3 + 2.4e-6
let end4 = release4 + 2.4e-6
let end5 = release5 + 2.4e-6
let end6 = release6 + 2.4e-6
let end7 = release7 + 2.4e-6
let end8 = release8 + 2.4e-6
let end9 = release9 + 2.4e-6
let end10 = release10 + 2.4e-6
let end11 = release11 + 2.4e-6
let end12 = release12 + 2.4e-6
* each switch's drain current flows from its summing node into plate b
let i_unit0 = 0 - @n.xdut.xint1.xdac.x68.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x68.nsg13_lv_nmos[sdint]
let i_unit0 = i_unit0 - @n.xdut.xint1.xdac.x41.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x41.nsg13_lv_nmos[sdint]
let i_unit0 = i_unit0 + @n.xdut.xint1.xdac.x113.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x113.nsg13_lv_nmos[sdint]
let i_unit0 = i_unit0 + @n.xdut.xint1.xdac.x130.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x130.nsg13_lv_nmos[sdint]
let i_unit1 = 0 - @n.xdut.xint1.xdac.x67.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x67.nsg13_lv_nmos[sdint]
let i_unit1 = i_unit1 - @n.xdut.xint1.xdac.x40.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x40.nsg13_lv_nmos[sdint]
let i_unit1 = i_unit1 + @n.xdut.xint1.xdac.x89.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x89.nsg13_lv_nmos[sdint]
let i_unit1 = i_unit1 + @n.xdut.xint1.xdac.x15.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x15.nsg13_lv_nmos[sdint]
let i_unit2 = 0 - @n.xdut.xint1.xdac.x66.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x66.nsg13_lv_nmos[sdint]
let i_unit2 = i_unit2 - @n.xdut.xint1.xdac.x39.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x39.nsg13_lv_nmos[sdint]
let i_unit2 = i_unit2 + @n.xdut.xint1.xdac.x87.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x87.nsg13_lv_nmos[sdint]
let i_unit2 = i_unit2 + @n.xdut.xint1.xdac.x191.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x191.nsg13_lv_nmos[sdint]
let i_unit3 = 0 - @n.xdut.xint1.xdac.x65.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x65.nsg13_lv_nmos[sdint]
let i_unit3 = i_unit3 - @n.xdut.xint1.xdac.x14.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x14.nsg13_lv_nmos[sdint]
let i_unit3 = i_unit3 + @n.xdut.xint1.xdac.x164.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x164.nsg13_lv_nmos[sdint]
let i_unit3 = i_unit3 + @n.xdut.xint1.xdac.x190.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x190.nsg13_lv_nmos[sdint]
let i_unit4 = 0 - @n.xdut.xint1.xdac.x64.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x64.nsg13_lv_nmos[sdint]
let i_unit4 = i_unit4 - @n.xdut.xint1.xdac.x13.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x13.nsg13_lv_nmos[sdint]
let i_unit4 = i_unit4 + @n.xdut.xint1.xdac.x163.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x163.nsg13_lv_nmos[sdint]
let i_unit4 = i_unit4 + @n.xdut.xint1.xdac.x189.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x189.nsg13_lv_nmos[sdint]
let i_unit5 = 0 - @n.xdut.xint1.xdac.x123.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x123.nsg13_lv_nmos[sdint]
let i_unit5 = i_unit5 - @n.xdut.xint1.xdac.x12.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x12.nsg13_lv_nmos[sdint]
let i_unit5 = i_unit5 + @n.xdut.xint1.xdac.x162.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x162.nsg13_lv_nmos[sdint]
let i_unit5 = i_unit5 + @n.xdut.xint1.xdac.x188.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x188.nsg13_lv_nmos[sdint]
meas tran q0_unit_state1 integ i_unit0 from=$&release1 to=$&end1
meas tran q0_unit_state2 integ i_unit0 from=$&release2 to=$&end2
meas tran q0_ref_state1 integ i_unit1 from=$&release1 to=$&end1
meas tran q0_ref_state2 integ i_unit1 from=$&release2 to=$&end2
let q0_unit = q0_unit_state1 - q0_unit_state2
let q0_ref = q0_ref_state1 - q0_ref_state2
echo "$&q0_unit $&q0_ref" > charge.txt
meas tran q1_unit_state1 integ i_unit1 from=$&release3 to=$&end3
meas tran q1_unit_state2 integ i_unit1 from=$&release4 to=$&end4
meas tran q1_ref_state1 integ i_unit2 from=$&release3 to=$&end3
meas tran q1_ref_state2 integ i_unit2 from=$&release4 to=$&end4
let q1_unit = q1_unit_state1 - q1_unit_state2
let q1_ref = q1_ref_state1 - q1_ref_state2
echo "$&q1_unit $&q1_ref" >> charge.txt
meas tran q2_unit_state1 integ i_unit2 from=$&release5 to=$&end5
meas tran q2_unit_state2 integ i_unit2 from=$&release6 to=$&end6
meas tran q2_ref_state1 integ i_unit3 from=$&release5 to=$&end5
meas tran q2_ref_state2 integ i_unit3 from=$&release6 to=$&end6
let q2_unit = q2_unit_state1 - q2_unit_state2
let q2_ref = q2_ref_state1 - q2_ref_state2
echo "$&q2_unit $&q2_ref" >> charge.txt
meas tran q3_unit_state1 integ i_unit3 from=$&release7 to=$&end7
meas tran q3_unit_state2 integ i_unit3 from=$&release8 to=$&end8
meas tran q3_ref_state1 integ i_unit4 from=$&release7 to=$&end7
meas tran q3_ref_state2 integ i_unit4 from=$&release8 to=$&end8
let q3_unit = q3_unit_state1 - q3_unit_state2
let q3_ref = q3_ref_state1 - q3_ref_state2
echo "$&q3_unit $&q3_ref" >> charge.txt
meas tran q4_unit_state1 integ i_unit4 from=$&release9 to=$&end9
meas tran q4_unit_state2 integ i_unit4 from=$&release10 to=$&end10
meas tran q4_ref_state1 integ i_unit5 from=$&release9 to=$&end9
meas tran q4_ref_state2 integ i_unit5 from=$&release10 to=$&end10
let q4_unit = q4_unit_state1 - q4_unit_state2
let q4_ref = q4_ref_state1 - q4_ref_state2
echo "$&q4_unit $&q4_ref" >> charge.txt
meas tran q5_unit_state1 integ i_unit5 from=$&release11 to=$&end11
meas tran q5_unit_state2 integ i_unit5 from=$&release12 to=$&end12
meas tran q5_ref_state1 integ i_unit0 from=$&release11 to=$&end11
meas tran q5_ref_state2 integ i_unit0 from=$&release12 to=$&end12
let q5_unit = q5_unit_state1 - q5_unit_state2
let q5_ref = q5_ref_state1 - q5_ref_state2
echo "$&q5_unit $&q5_ref" >> charge.txt

* The tester puts out the six unit errors and CLOSURE, four clocks each from the edge that
* raises done; each word is read two clocks into its slot.
meas tran done_time when v(done)=$&half rise=1
let word = 0
while word < 7
  let at = done_time + (4 * word + 2) * period
  meas tran done_v find v(done) at=$&at
  meas tran b15 find v(r15) at=$&at
  meas tran b14 find v(r14) at=$&at
  meas tran b13 find v(r13) at=$&at
  meas tran b12 find v(r12) at=$&at
  meas tran b11 find v(r11) at=$&at
  meas tran b10 find v(r10) at=$&at
  meas tran b9 find v(r9) at=$&at
  meas tran b8 find v(r8) at=$&at
  meas tran b7 find v(r7) at=$&at
  meas tran b6 find v(r6) at=$&at
  meas tran b5 find v(r5) at=$&at
  meas tran b4 find v(r4) at=$&at
  meas tran b3 find v(r3) at=$&at
  meas tran b2 find v(r2) at=$&at
  meas tran b1 find v(r1) at=$&at
  meas tran b0 find v(r0) at=$&at
  echo "$&vsup $&done_v $&b15 $&b14 $&b13 $&b12 $&b11 $&b10 $&b9 $&b8 $&b7 $&b6 $&b5 $&b4 $&b3 $&b2 $&b1 $&b0" >> words.txt
  let word = word + 1
end

* Forced codes against the forcing at each half-period's centre, all six units, since HOLD
* forces the free ones too during each reset
linearize v(xdut.d0) v(fe0) v(fv0) v(xdut.d1) v(fe1) v(fv1) v(xdut.d2) v(fe2) v(fv2) v(xdut.d3) v(fe3) v(fv3) v(xdut.d4) v(fe4) v(fv4) v(xdut.d5) v(fe5) v(fv5)
let misses = 0
let misses = misses + mean((v(fe0) gt vsup / 2) * ((v(xdut.d0) gt vsup / 2) ne (v(fv0) gt vsup / 2)))
let misses = misses + mean((v(fe1) gt vsup / 2) * ((v(xdut.d1) gt vsup / 2) ne (v(fv1) gt vsup / 2)))
let misses = misses + mean((v(fe2) gt vsup / 2) * ((v(xdut.d2) gt vsup / 2) ne (v(fv2) gt vsup / 2)))
let misses = misses + mean((v(fe3) gt vsup / 2) * ((v(xdut.d3) gt vsup / 2) ne (v(fv3) gt vsup / 2)))
let misses = misses + mean((v(fe4) gt vsup / 2) * ((v(xdut.d4) gt vsup / 2) ne (v(fv4) gt vsup / 2)))
let misses = misses + mean((v(fe5) gt vsup / 2) * ((v(xdut.d5) gt vsup / 2) ne (v(fv5) gt vsup / 2)))
let forced_code_misses = misses * length(v(fe0))
echo "forced_code_misses = $&forced_code_misses"
.endc
.end
