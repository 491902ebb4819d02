mod_dc: whole modulator converting a DC input
.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/quantizer.spice
.include spice/dsadc.spice

.param tclk=50n
.param nhalf=96
.csparam vin_fs={vin_fs}
.csparam vsup={vdd}
.csparam vsuph={vddh}

* supplies and shared references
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

* input through the source's 1 kohm
vinp inp_src 0 {0.6 + 0.3 * vin_fs}
vinn inn_src 0 {0.6 - 0.3 * vin_fs}
rinp inp_src inp 1k
rinn inn_src inn 1k

* Clock with 0.2 ns edges and no breakpoints (design note: whole-modulator runs stopped at a clock edge).
* A half-period's centre falls on a multiple of 25 ns.
bclk clk_src 0 v = {vdd / 2} * (1 + tanh(100 * sin(2 * pi * (time - 12.5n) / tclk)))
rclk clk_src clk 50

xdut inp inn vcmi vrefp vrefn clk 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ q10 q11 q12 q13 q14 q15 q20 q21 q22 q23 q24 q25 vdd vddh 0 dsadc

* logic inputs of the control block
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f
cq20 q20 0 5f
cq21 q21 0 5f
cq22 q22 0 5f
cq23 q23 0 5f
cq24 q24 0 5f
cq25 q25 0 5f

* the shunts give sampler2's shorted plate pair a DC path, so that the
* operating point converges
.option rshunt=1e12

* KLU and reltol 1e-3 cut the cost per half-period by three; with the earlier
* pulse clock the mean code at 0.1 FS agreed with a reltol 1e-4 run to 1e-6 FS
.option klu reltol=1e-3
* no differential charge at the start
.ic v(xdut.x1p)={0.54 * vdd} v(xdut.x1n)={0.54 * vdd} v(xdut.out2p)=0.6 v(xdut.out2n)=0.6
.ic v(xdut.xint1.s1p)={0.25 * vdd} v(xdut.xint1.s1n)={0.25 * vdd}
.ic v(xdut.xint2.s2p)={0.25 * vdd} v(xdut.xint2.s2n)={0.25 * vdd}
* the CMFB's control nodes have no DC path
.ic v(xdut.xint1.cmc)=0.36 v(xdut.xint2.cmc)=0.36

.save v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) i(vdd) i(vddh)
.tran 25n {nhalf * tclk / 2 + 12.5n} 0 0.25n

.control
run

* supply power over the last 32 clock periods
meas tran ivdd avg i(vdd) from=0.8u to=2.4u
meas tran ivddh avg i(vddh) from=0.8u to=2.4u
let power_mw = -1e3 * (vsup * ivdd + vsuph * ivddh)
echo "power_mw = $&power_mw"

linearize v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
wrdata codes.txt v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
echo "$&vin_fs $&vsup" > input.txt
.endc
.end
