model: effective thresholds of the six comparators
.include spice/quantizer.spice
.param tclk=50n
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vrp vrp_src 0 0.9
rrp vrp_src vrefp 20
crp vrefp 0 100p
vrn vrn_src 0 0.3
rrn vrn_src vrefn 20
crn vrefn 0 100p

* clock as in mod_dc, with 0.2 ns edges and no breakpoints
bclk clk_src 0 v = {vdd / 2} * (1 + tanh(100 * sin(2 * pi * (time - 12.5n) / tclk)))
rclk clk_src clk 50
xclk clk p1e p2e p1 p2 cmpck ckr vdd 0 clkgen
xls1 p1 p1h p1hb vdd vddh 0 levelshift
xls2 p2 p2h p2hb vdd vddh 0 levelshift
xbias vdd 0 vbp vbpc vbnc vbn vcmx vcmo bias

* OTA2 and its CMFB with Cint2 (300 fF), the transfer's 750 fF on each summing node and
* the output wiring
xota s2p s2n out2p out2n cmc vbp vbpc vbnc vdd 0 ota
xcmfb out2p out2n cmc vmid vbn p1h p2h vdd 0 cmfb
xcintp out2p s2n cap_cmim w=14.1e-6 l=14.1e-6 m=1
xcintn out2n s2p cap_cmim w=14.1e-6 l=14.1e-6 m=1
xcinp drvp s2p cap_cmim w=22.3e-6 l=22.3e-6 m=1
xcinn drvn s2n cap_cmim w=22.3e-6 l=22.3e-6 m=1
xcwp out2p 0 cparasitic C=30f
xcwn out2n 0 cparasitic C=30f

* OUT2 moves by about 2.5 times the drive
vdrive drive_src 0 dc 0
rdrive drive_src drvd 1k
cdrive drvd 0 1p
bdrvp drvp 0 v = 0.6 + v(drvd) / 2
bdrvn drvn 0 v = 0.6 - v(drvd) / 2

* code held at zero (three units up)
vfen fen_src 0 {vdd}
rfen fen_src fen 50
vfhi fhi_src 0 {vdd}
rfhi fhi_src fhi 50
xquant out2p out2n vrefp vrefn cmpck ckr fen fen fen fen fen fen 0 0 0 fhi fhi fhi
+ d0 d1 d2 d3 d4 d5 q10 q11 q12 q13 q14 q15 q20 q21 q22 q23 q24 q25 vmid vdd 0 quantizer

* code inputs of both DAC arrays, and the control block's inputs
cd0 d0 0 40f
cd1 d1 0 40f
cd2 d2 0 40f
cd3 d3 0 40f
cd4 d4 0 40f
cd5 d5 0 40f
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

* the summing nodes have no DC path of their own
.option rshunt=1e12
* trapezoidal rule as in the whole-modulator benches: a third fewer Newton iterations than gear
.option klu reltol=1e-3 method=trap
* CMC starts at the bias cell's VBN, near where the CMFB settles, because OUT2's common mode
* heals by only about 5 % a half-period and each millivolt it sits off VMID moves the outer
* thresholds by up to two (quantizer bench). VBN comes from a short transient's first point,
* because a plain operating point of this deck failed at slow in one mismatch sample.
.param vbn_start=0.45
* OUT2 starts at comparator 0's design threshold
.param out2_start=-0.25
.ic v(out2p)={0.6 + out2_start / 2} v(out2n)={0.6 - out2_start / 2}
.ic v(s2p)={0.25 * vdd} v(s2n)={0.25 * vdd} v(cmc)={vbn_start}

.save v(out2p) v(out2n) v(cmpck) v(vmid) v(vbn)
.save v(xquant.xcomp0.q) v(xquant.xcomp1.q) v(xquant.xcomp2.q)
.save v(xquant.xcomp3.q) v(xquant.xcomp4.q) v(xquant.xcomp5.q)

.control
tran 0.05n 0.5n
let level = v(vbn)[0]
alterparam vbn_start = $&level
reset

* Servo from comparator 0 up, in 12 mV steps, until each bracket is narrower than 8 mV (8 % of
* the 100 mV between thresholds). Twelve strobes a comparator reach 132 mV from its design
* threshold, past the next one, so that a threshold wired to a neighbour's taps is still
* located and carried into the model. OUT2 moves by 750 / 300 of the drive and does not leak,
* because no switched capacitor sits on the summing nodes.
setplot const
compose design values (-0.25) (-0.15) (-0.05) 0.05 0.15 0.25
set servo_order = ( 0 1 2 3 4 5 )
let step = 0.012
let closing = 0.008
let tries_max = 12
let drive_gain = 2.5
let leak = 0
.include benches/threshold_servo.inc

* OUT2 just before each strobe, and each comparator's decision 5 ns after it
let n = strobe
let i = 0
while i < n
  let k = i + 1
  meas tran ts when v(cmpck)=$&vstart rise=$&k
  let tbefore = ts - 0.1n
  let tdecide = ts + 5n
  meas tran vpb find v(out2p) at=$&tbefore
  meas tran vnb find v(out2n) at=$&tbefore
  let out_mv = 1000 * (vpb - vnb)
  meas tran q0 find v(xquant.xcomp0.q) at=$&tdecide
  meas tran q1 find v(xquant.xcomp1.q) at=$&tdecide
  meas tran q2 find v(xquant.xcomp2.q) at=$&tdecide
  meas tran q3 find v(xquant.xcomp3.q) at=$&tdecide
  meas tran q4 find v(xquant.xcomp4.q) at=$&tdecide
  meas tran q5 find v(xquant.xcomp5.q) at=$&tdecide
  let d0 = q0 gt half
  let d1 = q1 gt half
  let d2 = q2 gt half
  let d3 = q3 gt half
  let d4 = q4 gt half
  let d5 = q5 gt half
  echo "strobe $&i $&out_mv $&d0 $&d1 $&d2 $&d3 $&d4 $&d5"
  let i = i + 1
end
echo "strobe_count = $&n"

* the servo's settings, for the bracket check that reads these strobes
let step_mv = 1000 * step
echo "servo_step_mv = $&step_mv"
echo "servo_tries = $&tries_max"
foreach k $servo_order
  let design_mv = 1000 * design[$k]
  echo "comp{$k}_design_mv = $&design_mv"
end
.endc
.end
