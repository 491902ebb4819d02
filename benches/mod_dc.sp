mod_dc: whole modulator converting a DC input
.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/quantizer.spice
.include spice/dsadc.spice
.include benches/modulator.inc

.param nhalf=96
.csparam vin_fs={vin_fs}
.csparam vsup={vdd}
.csparam vsuph={vddh}

* input through the source's 1 kohm
vinp inp_src 0 {0.6 + 0.3 * vin_fs}
vinn inn_src 0 {0.6 - 0.3 * vin_fs}
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut inp inn vcmi vrefp vrefn clk 0 0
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

.save v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) i(vdd) i(vddh)
.tran 25n {nhalf * tclk / 2 + 12.5n} 0 0.25n

.control
run
rusage trantime traniter tranpoints accept rejected tranloadtime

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
