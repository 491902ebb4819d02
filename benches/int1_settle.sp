int1_settle: first integrator settling after the largest step of the loop
.include spice/integrator1.spice

.csparam vsup={vdd}
.csparam vsuph={vddh}

* operating levels for the initial conditions, replaced by the bias cell's own after the first short run
.param vcmo_start=0.6 vbn_start=0.5 vcmx_start=0.3

* supplies, shared references and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vrp vrp_src 0 0.9
rrp vrp_src vrefp 20
crp vrefp 0 100p
vrn vrn_src 0 0.3
rrn vrn_src vrefn 20
crn vrefn 0 100p
vcm vcm_src 0 0.6
rcm vcm_src vcmi 20
ccm vcmi 0 100p
xbias vdd 0 vbp vbpc vbnc vbn vcmx vcmo bias

* input held at -0.8 FS through the source's 1 kohm
vinp inp_src 0 0.36
vinn inn_src 0 0.84
rinp inp_src inp 1k
rinn inn_src inn 1k

* Clock, phases and level shifters as in the modulator. The run starts inside phase 1 of
* half-period 0, so that every plate b sits on a summing node at the operating point. After five
* periods CLK stays high, which holds phase 1 of half-period 10 for 100 ns to give the final value.
vclk clk_src 0 pulse({vdd} 0 23.5n 0.2n 0.2n 24.8n 50n 5)
rclk clk_src clk 50
xclk clk p1e p2e p1 p2 cmpck ckr vdd 0 clkgen
xls1 p1 p1h p1hb vdd vddh 0 levelshift
xls2 p2 p2h p2hb vdd vddh 0 levelshift

* normal mode
xlsts 0 tsh tshb vdd vddh 0 levelshift

* Code 0 while X1 climbs by 0.04 V a transfer, then code 6 from the gap before half-period 9,
* 2 ns after the CLK edge, when every DAC late phase is low at each corner.
* The transfer of half-period 10 then carries -0.8 FS of input and a full DAC on both sides (-0.6 FS at X1).
vd d_src 0 pulse(0 {vdd} 225.5n 0.2n 0.2n 1u 2u 1)
rd0 d_src d0 50
rd1 d_src d1 50
rd2 d_src d2 50
rd3 d_src d3 50
rd4 d_src d4 50
rd5 d_src d5 50

xint1 inp inn vcmi x1p x1n vrefp vrefn vcmx vcmo vbp vbpc vbnc vbn
+ d0 d1 d2 d3 d4 d5 p1 p2 p1e p2e p1h p2h tsh tshb 0 0 vdd 0 integrator1

* next stage: the second integrator's sampler, its summing nodes at the OTA's input level
xload x1p x1n vcmx vcmx vcmx p1h p2h p1e p2e 0 sampler2

* The load's transferring set keeps its plates a shorted and floating, which no operating point solves without shunts.
.option rshunt=1e12

* The summing nodes' common mode follows X1's through Cint1 and heals by only 4 % a period,
* so the run starts from the bias cell's levels.
.ic v(x1p)={vcmo_start} v(x1n)={vcmo_start} v(xint1.cmc)={vbn_start}
.ic v(xint1.s1p)={vcmx_start} v(xint1.s1n)={vcmx_start}

* The clocks' latches start in phase 1, or the second operating point does not converge.
.ic v(p1e)={vdd} v(p1)={vdd} v(p2e)=0 v(p2)=0
.ic v(p1h)={vddh} v(xls1.xb)=0 v(xls1.x)={vddh} v(p2h)=0 v(xls2.xb)={vddh} v(xls2.x)=0
.ic v(tsh)=0 v(xlsts.xb)={vddh} v(xlsts.x)=0

.save v(x1p) v(x1n) v(p1e) v(p1h) v(xint1.p1d) v(xint1.s1p) v(vcmo) v(vbn) v(vcmx)

.control
* The bias levels come from a transient's first point, whose operating point holds the clock
* latches by .ic; a plain op loses them at typical and -40 C and then has nothing to read.
tran 0.05n 0.5n
let level = v(vcmo)[0]
alterparam vcmo_start = $&level
let level = v(vbn)[0]
alterparam vbn_start = $&level
let level = v(vcmx)[0]
alterparam vcmx_start = $&level
reset
tran 0.05n 351n

* Step from the gap before the transfer to the end of the held phase. The transfer starts when
* the input plates' hv switches and the DAC's reference switches connect, on P1H.
let xd = v(x1p) - v(x1n)
let half = vsup / 2
let halfh = vsuph / 2
meas tran t_edge when v(p1h)=$&halfh rise=last
meas tran t_early when v(p1e)=$&half rise=last
let t_gap = t_early - 0.2n
meas tran x_start find xd at=$&t_gap
meas tran x_final find xd at=350.9n
meas tran s1_cm find v(xint1.s1p) at=$&t_gap
meas tran vcmx_level find v(vcmx) at=$&t_gap
let band = 1e-3 * abs(x_final - x_start)
let error = abs(xd - x_final)
meas tran t_last when error=$&band cross=last
let settle_ns = (t_last - t_edge) * 1e9
let step_mv = (x_final - x_start) * 1e3
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle_ns"

* settling curve for the datasheet
let error_mv = (xd - x_final) * 1e3
wrdata settle.txt error_mv
echo "$&t_edge $&band" > settle_edge.txt
.endc
.end
