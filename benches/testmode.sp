testmode: one test-mode reading of unit 4 against unit 5 with HOLD set and the charge those units move
.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/quantizer.spice
.include spice/dsadc.spice
.include benches/modulator.inc

.csparam vsup={vdd}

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
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/testmode_tester.vvp"]
adac [dts dtrst dfe5 dfe4 dfe3 dfe2 dfe1 dfe0 dfv5 dfv4 dfv3 dfv2 dfv1 dfv0 ddone
+ dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0]
+ [ts trst fe5 fe4 fe3 fe2 fe1 fe0 fv5 fv4 fv3 fv2 fv1 fv0 done
+ r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] tovolts
.model tovolts dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* Channel current of the pair's virtual-ground switches, for the charge bench. Integrator 1's
* array is simulated from its extraction, where Magic numbers the devices and puts S1P or S1N
* on the drain. The extracted netlist connects x64, x13, x163 and x189 as unit 4's XMSAP4,
* XMSBP4, XMSAN4 and XMSBN4 (A4_SUM to S1P on P1E, B4_SUM to S1P on P2E, A4_SUM to S1N on P2E,
* B4_SUM to S1N on P1E), and x123, x12, x162 and x188 likewise as unit 5's. A changed layout
* renumbers them, and the run then stops on the missing vectors.
.save @n.xdut.xint1.xdac.x64.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x64.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x13.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x13.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x163.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x163.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x189.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x189.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x123.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x123.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x12.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x12.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x162.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x162.nsg13_lv_nmos[sdint]
.save @n.xdut.xint1.xdac.x188.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac.x188.nsg13_lv_nmos[sdint]
.save v(xdut.d4) v(xdut.d5) v(fe4) v(fe5) v(fv4) v(fv5)
.save v(trst) v(done) v(r15) v(r14) v(r13) v(r12) v(r11) v(r10) v(r9) v(r8) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0)

.tran 25n 6.2u 0 0.25n

.control
* ngspice drops trtol from 7 to 1 wherever XSPICE devices sit, which made this bench dearer per
* half-period than mod_dc; the analog circuit keeps the default that mod_dc runs with
set xtrtol=7
run

rusage trantime traniter tranpoints accept rejected tranloadtime

* Charge of each unit over each state's 96 weighted half-periods, into S1P less into S1N.
* The states start where the integrators are released, and the forced values swap between them.
let half = vsup / 2
meas tran release1 when v(trst)=$&half fall=1
meas tran release2 when v(trst)=$&half fall=2
let end1 = release1 + 2.4e-6
let end2 = release2 + 2.4e-6
* each switch's drain current flows from its summing node into plate b
let i_unit4 = 0 - @n.xdut.xint1.xdac.x64.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x64.nsg13_lv_nmos[sdint]
let i_unit4 = i_unit4 - @n.xdut.xint1.xdac.x13.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x13.nsg13_lv_nmos[sdint]
let i_unit4 = i_unit4 + @n.xdut.xint1.xdac.x163.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x163.nsg13_lv_nmos[sdint]
let i_unit4 = i_unit4 + @n.xdut.xint1.xdac.x189.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x189.nsg13_lv_nmos[sdint]
let i_unit5 = 0 - @n.xdut.xint1.xdac.x123.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x123.nsg13_lv_nmos[sdint]
let i_unit5 = i_unit5 - @n.xdut.xint1.xdac.x12.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x12.nsg13_lv_nmos[sdint]
let i_unit5 = i_unit5 + @n.xdut.xint1.xdac.x162.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x162.nsg13_lv_nmos[sdint]
let i_unit5 = i_unit5 + @n.xdut.xint1.xdac.x188.nsg13_lv_nmos[ids] * @n.xdut.xint1.xdac.x188.nsg13_lv_nmos[sdint]
meas tran q_unit4_state1 integ i_unit4 from=$&release1 to=$&end1
meas tran q_unit4_state2 integ i_unit4 from=$&release2 to=$&end2
meas tran q_unit5_state1 integ i_unit5 from=$&release1 to=$&end1
meas tran q_unit5_state2 integ i_unit5 from=$&release2 to=$&end2
let q_unit4 = q_unit4_state1 - q_unit4_state2
let q_unit5 = q_unit5_state1 - q_unit5_state2
echo "$&q_unit4 $&q_unit5" > charge.txt

meas tran done_v find v(done) at=6.19u
meas tran r15_v find v(r15) at=6.19u
meas tran r14_v find v(r14) at=6.19u
meas tran r13_v find v(r13) at=6.19u
meas tran r12_v find v(r12) at=6.19u
meas tran r11_v find v(r11) at=6.19u
meas tran r10_v find v(r10) at=6.19u
meas tran r9_v find v(r9) at=6.19u
meas tran r8_v find v(r8) at=6.19u
meas tran r7_v find v(r7) at=6.19u
meas tran r6_v find v(r6) at=6.19u
meas tran r5_v find v(r5) at=6.19u
meas tran r4_v find v(r4) at=6.19u
meas tran r3_v find v(r3) at=6.19u
meas tran r2_v find v(r2) at=6.19u
meas tran r1_v find v(r1) at=6.19u
meas tran r0_v find v(r0) at=6.19u
echo "$&vsup $&done_v $&r15_v $&r14_v $&r13_v $&r12_v $&r11_v $&r10_v $&r9_v $&r8_v" > reading.txt
echo "$&r7_v $&r6_v $&r5_v $&r4_v $&r3_v $&r2_v $&r1_v $&r0_v" >> reading.txt

* The forced units' codes, which all three DAC branches take, against the forcing at each
* half-period's centre; a nonzero count means a branch follows its comparator
linearize v(xdut.d4) v(xdut.d5) v(fe4) v(fe5) v(fv4) v(fv5)
let miss4 = (v(fe4) gt vsup / 2) * ((v(xdut.d4) gt vsup / 2) ne (v(fv4) gt vsup / 2))
let miss5 = (v(fe5) gt vsup / 2) * ((v(xdut.d5) gt vsup / 2) ne (v(fv5) gt vsup / 2))
let forced_code_misses = (mean(miss4) + mean(miss5)) * length(miss4)
let forced_half_periods = mean(v(fe4) gt vsup / 2) * length(miss4)
echo "forced_code_misses = $&forced_code_misses"
echo "forced_half_periods = $&forced_half_periods"
.endc
.end
