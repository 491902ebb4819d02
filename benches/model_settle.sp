model: integrator 1's residue at the sampling edge
.include spice/integrator1.spice

.csparam vsup={vdd}
.csparam vsuph={vddh}
.param vcmo_start={0.54 * vdd} vbn_start=0.5 vcmx_start={0.25 * vdd}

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

vinp inp_src 0 0.36
vinn inn_src 0 0.84
rinp inp_src inp 1k
rinn inn_src inn 1k

vclk clk_src 0 pulse({vdd} 0 23.5n 0.2n 0.2n 24.8n 50n 2)
rclk clk_src clk 50
xclk clk p1e p2e p1 p2 cmpck ckr vdd 0 clkgen
xls1 p1 p1h p1hb vdd vddh 0 levelshift
xls2 p2 p2h p2hb vdd vddh 0 levelshift
xlsts 0 tsh tshb vdd vddh 0 levelshift

vd d_src 0 pulse(0 {vdd} 75.5n 0.2n 0.2n 1u 2u 1)
rd0 d_src d0 50
rd1 d_src d1 50
rd2 d_src d2 50
rd3 d_src d3 50
rd4 d_src d4 50
rd5 d_src d5 50

xint1 inp inn vcmi x1p x1n vrefp vrefn vcmx vcmo vbp vbpc vbnc vbn
+ d0 d1 d2 d3 d4 d5 p1 p2 p1e p2e p1h p2h tsh tshb 0 0 vdd 0 integrator1
xload x1p x1n vcmx vcmx vcmx p1h p2h p1e p2e 0 sampler2

* sampler2's transferring set floats, as in int1_settle
.option rshunt=1e12
.option klu
.ic v(x1p)={vcmo_start} v(x1n)={vcmo_start} v(xint1.cmc)={vbn_start}
.ic v(xint1.s1p)={vcmx_start} v(xint1.s1n)={vcmx_start}
.ic v(p1e)={vdd} v(p1)={vdd} v(p2e)=0 v(p2)=0
.ic v(p1h)={vddh} v(xls1.xb)=0 v(xls1.x)={vddh} v(p2h)=0 v(xls2.xb)={vddh} v(xls2.x)=0
.ic v(tsh)=0 v(xlsts.xb)={vddh} v(xlsts.x)=0
.save v(x1p) v(x1n) v(p1e) v(p1h) v(vcmo) v(vbn) v(vcmx)

.control
tran 0.25n 125n

let xd = v(x1p) - v(x1n)
let half = vsup / 2
let halfh = vsuph / 2
meas tran t_normal when v(p1h)=$&halfh rise=1 td=40n
meas tran t_end when v(p1e)=$&half fall=1 td=60n
meas tran t_edge when v(p1h)=$&halfh rise=1 td=90n
meas tran t_early when v(p1e)=$&half rise=1 td=90n
let t_gap = t_early - 0.2n
let t_sample = t_edge + t_end - t_normal
meas tran x_start find xd at=$&t_gap
meas tran x_sample find xd at=$&t_sample
meas tran x_final find xd at=124.9n
let residue = (x_sample - x_final) / (x_final - x_start)
let step_mv = 1000 * (x_final - x_start)
let phase_ns = 1e9 * (t_end - t_normal)
echo "step_mv = $&step_mv"
echo "phase_ns = $&phase_ns"
echo "settle_residue = $&residue"
.endc
.end
