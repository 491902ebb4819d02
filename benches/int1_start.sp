int1_start: first integrator starting from zero supply, without initial conditions
.include spice/integrator1.spice

.csparam vsup={vdd}

* Supplies, references and input ramp from zero in 1 us. With the references already up at
* zero supply the first operating point failed at slow once dacphase was in.
vdd vdd 0 pwl(0 0 1u {vdd})
vddh vddh 0 pwl(0 0 1u {vddh})
vrp vrp_src 0 pwl(0 0 1u 0.9)
rrp vrp_src vrefp 20
crp vrefp 0 100p
vrn vrn_src 0 pwl(0 0 1u 0.3)
rrn vrn_src vrefn 20
crn vrefn 0 100p
vcm vcm_src 0 pwl(0 0 1u 0.6)
rcm vcm_src vcmi 20
ccm vcmi 0 100p

* zero differential input through the source's 1 kohm
vinp inp_src 0 pwl(0 0 1u 0.6)
vinn inn_src 0 pwl(0 0 1u 0.6)
rinp inp_src inp 1k
rinn inn_src inn 1k

* Clock with 0.2 ns edges and no breakpoints, and a 0.25 ns step limit below, as in the
* whole-modulator benches. With the pulse clock and the contention-free level shifter the run
* stopped at a CLK edge at typical (design note: whole-modulator runs stopped at a clock edge).
bclk clk_src 0 v = {vdd / 2} * (1 + tanh(100 * sin(2 * pi * (time - 12.5n) / 50n)))
rclk clk_src clk 50

* clocks, level shifters and bias as in the modulator; DAC held at mid-scale
xclk clk p1e p2e p1 p2 cmpck ckr vdd 0 clkgen
xls1 p1 p1h p1hb vdd vddh 0 levelshift
xls2 p2 p2h p2hb vdd vddh 0 levelshift
xlsts 0 tsh tshb vdd vddh 0 levelshift
xlsrst 0 rsth rsthb vdd vddh 0 levelshift
xbias vdd 0 vbp vbpc vbnc vbn vcmx vcmo bias
xint1 inp inn vcmi x1p x1n vrefp vrefn vcmx vcmo vbp vbpc vbnc vbn
+ 0 0 0 vdd vdd vdd p1 p2 p1e p2e p1h p2h tsh tshb 0 rsth vdd 0 integrator1

* next stage: sampler2 and its VCMX load
xs2 x1p x1n s2p s2n vcmx p1h p2h p1e p2e 0 sampler2
cs2p s2p 0 1p
cs2n s2n 0 1p

.save v(xint1.s1p) v(xint1.s1n) v(vcmx) v(x1p) v(x1n) v(vcmo)
* KLU and reltol 1e-3, as in the whole-modulator benches: a 7 us run took 17 to 22 minutes of
* one core at the default options
.option klu reltol=1e-3
.tran 25n 5u 0 0.25n

.control
run
rusage trantime traniter tranpoints accept rejected tranloadtime

* Common mode of the summing nodes and of the outputs over the last clock period, 4 us after
* the ramp. The summing nodes' error falls with a time constant of about 1.2 us and passes
* 20 mV 2.8 us (slow) to 3.6 us (fast) after the ramp, so a later look would only be easier.
let s1cm = (v(xint1.s1p) + v(xint1.s1n)) / 2
let x1cm = (v(x1p) + v(x1n)) / 2
meas tran s1cm_avg avg s1cm from=4.95u to=5u
meas tran vcmx_avg avg v(vcmx) from=4.95u to=5u
meas tran x1cm_avg avg x1cm from=4.95u to=5u
meas tran vcmo_avg avg v(vcmo) from=4.95u to=5u
let cm_error_mv = 1e3 * abs(s1cm_avg - vcmx_avg)
let out_cm_error_mv = 1e3 * abs(x1cm_avg - vcmo_avg)
echo "cm_error_mv = $&cm_error_mv"
echo "out_cm_error_mv = $&out_cm_error_mv"
.endc
.end
