quantizer: effective thresholds of the six comparators driven by integrator 2
.include spice/integrator2.spice
.include spice/quantizer.spice

.param tclk=50n
.param nhalf=51
.csparam vsup={vdd}
.csparam nstrobe={nhalf - 1}

* bias level for the initial conditions, replaced by the bias cell's own after the first operating point
.param vbn_start=0.45

* supplies and shared references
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

* X1 from OTA1's output, about 500 ohm and 1 pF, at VCMO. A transfer moves OUT2 by about 1.5 times
* the X1 difference, less OTA2's leak of about 0.45 % of OUT2, and shows two strobes later. OUT2
* passes each design threshold in 5 mV steps over 30 mV, with two larger steps between windows.
* The outer thresholds come last, when OUT2's common mode has had longest to settle.
vx1 x1d 0 pwl(0 -0.21m 40n -0.21m 40.2n 3.18m 215n 3.18m 215.2n 23.3m 265n 23.3m
+ 265.2n 3.48m 415n 3.48m 415.2n 23.6m 465n 23.6m 465.2n 3.78m 615n 3.78m
+ 615.2n -99.7m 665n -99.7m 665.2n -3.78m 815n -3.78m 815.2n 133.1m 865n 133.1m
+ 865.2n 4.08m 1015n 4.08m 1015.2n -166.2m 1065n -166.2m 1065.2n -4.08m 1215n -4.08m 1215.2n 0)
bx1p x1p_src 0 v = v(vcmo) + v(x1d) / 2
bx1n x1n_src 0 v = v(vcmo) - v(x1d) / 2
rx1p x1p_src x1p 500
rx1n x1n_src x1n 500
cx1p x1p 0 1p
cx1n x1n 0 1p

* DAC code held at zero (three units up), so only X1 moves OUT2
vfen fen_src 0 {vdd}
rfen fen_src fen 50
vfhi fhi_src 0 {vdd}
rfhi fhi_src fhi 50

xint2 x1p x1n out2p out2n vrefp vrefn vcmx vmid vbp vbpc vbnc vbn
+ d0 d1 d2 d3 d4 d5 p1 p2 p1e p2e p1h p2h 0 0 vdd 0 integrator2
xquant out2p out2n vrefp vrefn cmpck ckr fen fen fen fen fen fen 0 0 0 fhi fhi fhi
+ d0 d1 d2 d3 d4 d5 q10 q11 q12 q13 q14 q15 q20 q21 q22 q23 q24 q25 vmid vdd 0 quantizer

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

* sampler2's shorted plate pair has no DC path of its own
.option rshunt=1e12
.option klu reltol=1e-3

* Start 20 mV below the -50 mV threshold with CMC at the bias cell's VBN, near where the CMFB
* settles. The common mode heals by only about 5 % a half-period, and each millivolt that OUT2's
* common mode sits off VMID moves the outer thresholds by up to two, so a guessed CMC such as
* 0.36 V spoils the whole sweep. At fast it still starts 20 mV low.
.ic v(x1p)={0.54 * vdd} v(x1n)={0.54 * vdd} v(out2p)=0.565 v(out2n)=0.635
.ic v(xint2.s2p)={0.25 * vdd} v(xint2.s2n)={0.25 * vdd} v(xint2.cmc)={vbn_start}

.save v(out2p) v(out2n) v(vmid) v(cmpck) v(vbn)
.save v(xquant.xcomp0.q) v(xquant.xcomp1.q) v(xquant.xcomp2.q)
.save v(xquant.xcomp3.q) v(xquant.xcomp4.q) v(xquant.xcomp5.q)
.save v(xquant.xcomp0.ol) v(xquant.xcomp1.ol) v(xquant.xcomp2.ol) v(xquant.xcomp3.ol) v(xquant.xcomp4.ol) v(xquant.xcomp5.ol)
.save v(xquant.xcomp0.or) v(xquant.xcomp1.or) v(xquant.xcomp2.or) v(xquant.xcomp3.or) v(xquant.xcomp4.or) v(xquant.xcomp5.or)
.tran 25n {nhalf * tclk / 2 + 12.5n} 0 0.25n

.control
op
let level = v(vbn)
alterparam vbn_start = $&level
reset
run

let vhalf = vsup / 2
let vstart = 0.1 * vsup
let cm = (v(out2p) + v(out2n)) / 2
let n = nstrobe
let vd = vector(n)
let dec0 = vector(n)
let dec1 = vector(n)
let dec2 = vector(n)
let dec3 = vector(n)
let dec4 = vector(n)
let dec5 = vector(n)
foreach j 0 1 2 3 4 5
  let low{$j} = (v(xquant.xcomp{$j}.ol) + v(xquant.xcomp{$j}.or) - abs(v(xquant.xcomp{$j}.ol) - v(xquant.xcomp{$j}.or))) / 2
end
let kick = 0
let vmid_kick = 0
let decide = 0

* OUT2 just before each strobe, each comparator's decision 5 ns after it, and the time from
* the strobe at half VDD to the first latch side at half VDD (the unit select not included)
let i = 0
while i < n
  let k = i + 1
  meas tran ts when v(cmpck)=$&vstart rise=$&k
  meas tran tck when v(cmpck)=$&vhalf rise=$&k
  let tbefore = ts - 0.1n
  let tdecide = ts + 5n
  let tkick = ts + 1n
  meas tran vpb find v(out2p) at=$&tbefore
  meas tran vnb find v(out2n) at=$&tbefore
  meas tran cmb find cm at=$&tbefore
  meas tran cmmin min cm from=$&ts to=$&tkick
  meas tran vmb find v(vmid) at=$&tbefore
  meas tran vmmin min v(vmid) from=$&ts to=$&tkick
  let vd[i] = vpb - vnb
  if cmb - cmmin gt kick
    let kick = cmb - cmmin
  end
  if vmb - vmmin gt vmid_kick
    let vmid_kick = vmb - vmmin
  end
  meas tran q0 find v(xquant.xcomp0.q) at=$&tdecide
  meas tran q1 find v(xquant.xcomp1.q) at=$&tdecide
  meas tran q2 find v(xquant.xcomp2.q) at=$&tdecide
  meas tran q3 find v(xquant.xcomp3.q) at=$&tdecide
  meas tran q4 find v(xquant.xcomp4.q) at=$&tdecide
  meas tran q5 find v(xquant.xcomp5.q) at=$&tdecide
  let dec0[i] = q0 gt vhalf
  let dec1[i] = q1 gt vhalf
  let dec2[i] = q2 gt vhalf
  let dec3[i] = q3 gt vhalf
  let dec4[i] = q4 gt vhalf
  let dec5[i] = q5 gt vhalf
  foreach j 0 1 2 3 4 5
    meas tran tlow when low{$j}=$&vhalf fall=1 td=$&ts
    if tlow - tck gt decide
      let decide = tlow - tck
    end
  end
  let i = i + 1
end

* The threshold lies between the highest OUT2 read as 0 and the lowest read as 1. Where the two
* overlap the decision is smeared, and the error counts the far edge of the overlap. A threshold
* beyond its window reads as the window's far end or beyond.
let use = vector(n) ge 3
let design = 0.1 * vector(6) - 0.25
let worst = 0
foreach j 0 1 2 3 4 5
  let dec = dec{$j}
  let lo = vecmin(vd + 10 * (1 - dec) + 10 * (1 - use))
  let hi = vecmax(vd - 10 * dec - 10 * (1 - use))
  if lo gt 5
    let lo = vecmax(vd)
    let hi = lo
  end
  if hi lt -5
    let hi = vecmin(vd)
    let lo = hi
  end
  let target = design[$j]
  let err = abs((lo + hi) / 2 - target)
  if hi gt lo
    let err = abs(lo - target)
    if abs(hi - target) gt err
      let err = abs(hi - target)
    end
  end
  let thr_mv = 1e3 * (lo + hi) / 2
  let err_mv = 1e3 * err
  echo "comp{$j}_threshold_mv = $&thr_mv"
  echo "comp{$j}_error_mv = $&err_mv"
  if err gt worst
    let worst = err
  end
end

let worst_mv = 1e3 * worst
let kick_mv = 1e3 * kick
let vmid_kick_mv = 1e3 * vmid_kick
echo "threshold_error_mv = $&worst_mv"
echo "out2_cm_kick_mv = $&kick_mv"
echo "vmid_kick_mv = $&vmid_kick_mv"
let decide_ns = 1e9 * decide
echo "decision_ns = $&decide_ns"
.endc
.end
