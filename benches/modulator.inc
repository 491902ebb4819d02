* Sources, references, clock and options shared by the whole-modulator benches (instance xdut)

.param tclk=50n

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

* Clock with 0.2 ns edges and no breakpoints (design note: whole-modulator runs stopped at a clock edge).
* A half-period's centre falls on a multiple of 25 ns.
bclk clk_src 0 v = {vdd / 2} * (1 + tanh(100 * sin(2 * pi * (time - 12.5n) / tclk)))
rclk clk_src clk 50

* the shunts give sampler2's shorted plate pair a DC path, so that the
* operating point converges
.option rshunt=1e12

* KLU and reltol 1e-3 cut the cost per half-period by three; with the earlier
* pulse clock the mean code at 0.1 FS agreed with a reltol 1e-4 run to 1e-6 FS.
* The trapezoidal rule in place of the configuration's gear took a quarter fewer
* Newton iterations in mod_dc and testmode (signoff sim of all fifteen runs, none
* stopped, rows met). A half-period of mod_dc at typical and 0.1 FS takes 673
* Newton iterations and 143 + 26 time points (signoff sim of 20:02 UTC).
* trtol stays at its default of 7. At 20, trap stopped mod_dc at typical and 0.8 FS
* and gear stopped one of the nine mod_dc runs, because Newton ran away at a clock
* event until PSP returned NaN (design note on the clock-edge stop).
.option klu reltol=1e-3 method=trap

* no differential charge at the start
.ic v(xdut.x1p)={0.54 * vdd} v(xdut.x1n)={0.54 * vdd} v(xdut.out2p)=0.6 v(xdut.out2n)=0.6
.ic v(xdut.xint1.s1p)={0.25 * vdd} v(xdut.xint1.s1n)={0.25 * vdd}
.ic v(xdut.xint2.s2p)={0.25 * vdd} v(xdut.xint2.s2n)={0.25 * vdd}

* the CMFB's control nodes have no DC path
.ic v(xdut.xint1.cmc)=0.36 v(xdut.xint2.cmc)=0.36
