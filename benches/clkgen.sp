clkgen: non-overlap, select arrival and charge skew with every phase on its modulator load
.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/quantizer.spice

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

* input at mid-scale through the source's 1 kohm
vinp inp_src 0 0.6
vinn inn_src 0 0.6
rinp inp_src inp 1k
rinn inn_src inn 1k

* CLK rises at 5 ns and every 50 ns after
vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50

* clocks as in the modulator
xclk clk p1e p2e p1 p2 cmpck ckr vdd 0 clkgen
xls1 p1 p1h p1hb vdd vddh 0 levelshift
xls2 p2 p2h p2hb vdd vddh 0 levelshift
xlsts 0 tsh tshb vdd vddh 0 levelshift
xbias vdd 0 vbp vbpc vbnc vbn vcmx vcmo bias

* Both integrators carry every phase load of the loop. Only the comparators' inputs are
* cut from OTA2, so that the codes follow the bench.
xint1 inp inn vcmi x1p x1n vrefp vrefn vcmx vcmo vbp vbpc vbnc vbn
+ d0 d1 d2 d3 d4 d5 p1 p2 p1e p2e p1h p2h tsh tshb 0 0 vdd 0 integrator1
xint2 x1p x1n out2p out2n vrefp vrefn vcmx vmid vbp vbpc vbnc vbn
+ d0 d1 d2 d3 d4 d5 p1 p2 p1e p2e p1h p2h 0 0 vdd 0 integrator2

* Comparator input steps between -0.1 and +0.1 V in the middle of each phase, so that both inner
* comparators flip at every strobe with 50 mV of overdrive, well clear of their systematic offset
* of about 10 mV. Each side carries about OTA2's load.
vqd qd 0 pulse(-0.1 0.1 17.5n 0.2n 0.2n 24.8n 50n)
eqp qp_src 0 vol='v(vmid) + v(qd) / 2'
eqn qn_src 0 vol='v(vmid) - v(qd) / 2'
rqp qp_src qp 1k
rqn qn_src qn 1k
xcqp qp 0 cap_cmim w=20e-6 l=20e-6 m=1
xcqn qn 0 cap_cmim w=20e-6 l=20e-6 m=1
xquant qp qn vrefp vrefn cmpck ckr 0 0 0 0 0 0 0 0 0 0 0 0
+ d0 d1 d2 d3 d4 d5 q10 q11 q12 q13 q14 q15 q20 q21 q22 q23 q24 q25 vmid vdd 0 quantizer

* The comparator has no wire load of its own yet: each select runs about 300 um to both DAC arrays.
xcwd0 d0 0 cparasitic C=45f
xcwd1 d1 0 cparasitic C=45f
xcwd2 d2 0 cparasitic C=45f
xcwd3 d3 0 cparasitic C=45f
xcwd4 d4 0 cparasitic C=45f
xcwd5 d5 0 cparasitic C=45f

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

* floating plates of sampler2 and the CMFB control nodes have no DC path
.option rshunt=1e12
.option klu reltol=1e-3
.ic v(x1p)={0.54 * vdd} v(x1n)={0.54 * vdd} v(out2p)=0.6 v(out2n)=0.6
.ic v(xint1.s1p)={0.25 * vdd} v(xint1.s1n)={0.25 * vdd}
.ic v(xint2.s2p)={0.25 * vdd} v(xint2.s2n)={0.25 * vdd}
.ic v(xint1.cmc)=0.36 v(xint2.cmc)=0.36

* Start of the operating point, CLK low
* Direct Newton does not find the logic state from zero, and with the planted shifter fault gmin
* and source stepping fail as well, so the operating point starts from these nodesets and needs
* no stepping. Newton still takes more than the default 100 iterations from them.
.option itl1=500

* Plates of both CMFBs and of sampler2 at the levels their phase 2 switches give them. Sampler2's
* transferring pair floats and starts at 0 V.
.nodeset v(xint1.xcmfb.tap)={0.54 * vdd} v(xint1.xcmfb.tan)={0.54 * vdd} v(xint1.xcmfb.bap)=0.45 v(xint1.xcmfb.ban)=0.45
.nodeset v(xint1.xcmfb.tbp)={0.54 * vdd} v(xint1.xcmfb.tbn)={0.54 * vdd} v(xint1.xcmfb.bbp)=0.36 v(xint1.xcmfb.bbn)=0.36
.nodeset v(xint2.xcmfb.tap)=0.6 v(xint2.xcmfb.tan)=0.6 v(xint2.xcmfb.bap)=0.45 v(xint2.xcmfb.ban)=0.45
.nodeset v(xint2.xcmfb.tbp)=0.6 v(xint2.xcmfb.tbn)=0.6 v(xint2.xcmfb.bbp)=0.36 v(xint2.xcmfb.bbn)=0.36
.nodeset v(xint1.xsampler.ap)=0.6 v(xint1.xsampler.an)=0.6
.nodeset v(xint2.xsampler.bp1)={0.25 * vdd} v(xint2.xsampler.bn1)={0.25 * vdd} v(xint2.xsampler.ap1)=0 v(xint2.xsampler.an1)=0
.nodeset v(xint2.xsampler.bp2)={0.25 * vdd} v(xint2.xsampler.bn2)={0.25 * vdd} v(xint2.xsampler.ap2)={0.54 * vdd} v(xint2.xsampler.an2)={0.54 * vdd}

* logic: phase 2, every select at code 0
.nodeset v(xclk.clkb)={vdd} v(xclk.clkd)=0 v(ckr)=0 v(cmpck)=0 v(xclk.sm)={vdd}
.nodeset v(xclk.n1)=0 v(xclk.p1eb)={vdd} v(p1e)=0 v(xclk.n2)={vdd} v(xclk.n2m)={vdd} v(xclk.p2eb)=0 v(p2e)={vdd}
.nodeset v(xclk.l1b)={vdd} v(xclk.da1)=0 v(xclk.da2)={vdd} v(xclk.d1)=0
.nodeset v(xclk.l2b)=0 v(xclk.db1)={vdd} v(xclk.db2)=0 v(xclk.d2)={vdd}
.nodeset v(xclk.m1)=0 v(xclk.p1b)={vdd} v(p1)=0 v(xclk.m2)={vdd} v(xclk.m2m)={vdd} v(xclk.p2b)=0 v(p2)={vdd}
.nodeset v(xls1.inb)={vdd} v(xls1.x)=0 v(xls1.xb)={vddh} v(xls1.xpull)={vddh} v(xls1.xbpull)={vddh}
.nodeset v(xls1.y)={vddh} v(xls1.yb)=0 v(p1h)=0 v(p1hb)={vddh}
.nodeset v(xls2.inb)=0 v(xls2.x)={vddh} v(xls2.xb)=0 v(xls2.xpull)={vddh} v(xls2.xbpull)={vddh}
.nodeset v(xls2.y)=0 v(xls2.yb)={vddh} v(p2h)={vddh} v(p2hb)=0
.nodeset v(xlsts.inb)={vdd} v(xlsts.x)=0 v(xlsts.xb)={vddh} v(xlsts.xpull)={vddh} v(xlsts.xbpull)={vddh}
.nodeset v(xlsts.y)={vddh} v(xlsts.yb)=0 v(tsh)=0 v(tshb)={vddh}
.nodeset v(xint1.xphase.n1)={vdd} v(xint1.xphase.s1)=0 v(xint1.p1d)=0
.nodeset v(xint1.xphase.n2)=0 v(xint1.xphase.s2)=0 v(xint1.p2d)={vdd}
.nodeset v(xint2.xphase.n1)={vdd} v(xint2.xphase.s1)=0 v(xint2.p1d)=0
.nodeset v(xint2.xphase.n2)=0 v(xint2.xphase.s2)=0 v(xint2.p2d)={vdd}
.nodeset v(d0)=0 v(d1)=0 v(d2)=0 v(d3)=0 v(d4)=0 v(d5)=0
.nodeset v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0
.nodeset v(q20)={vdd} v(q21)={vdd} v(q22)={vdd} v(q23)={vdd} v(q24)={vdd} v(q25)={vdd}
.nodeset v(xquant.xcomp0.q)=0 v(xquant.xcomp0.qb)={vdd} v(xquant.xcomp0.l2_s)=0 v(xquant.xcomp0.m)={vdd}
.nodeset v(xquant.xcomp1.q)=0 v(xquant.xcomp1.qb)={vdd} v(xquant.xcomp1.l2_s)=0 v(xquant.xcomp1.m)={vdd}
.nodeset v(xquant.xcomp2.q)=0 v(xquant.xcomp2.qb)={vdd} v(xquant.xcomp2.l2_s)=0 v(xquant.xcomp2.m)={vdd}
.nodeset v(xquant.xcomp3.q)=0 v(xquant.xcomp3.qb)={vdd} v(xquant.xcomp3.l2_s)=0 v(xquant.xcomp3.m)={vdd}
.nodeset v(xquant.xcomp4.q)=0 v(xquant.xcomp4.qb)={vdd} v(xquant.xcomp4.l2_s)=0 v(xquant.xcomp4.m)={vdd}
.nodeset v(xquant.xcomp5.q)=0 v(xquant.xcomp5.qb)={vdd} v(xquant.xcomp5.l2_s)=0 v(xquant.xcomp5.m)={vdd}

.save v(clk) v(cmpck) v(p1) v(p2) v(p1h) v(p2h) v(d2) v(d3)
.save v(xint1.p1d) v(xint1.p2d) v(xint2.p1d) v(xint2.p2d)
.save v(xint1.xdac.x0) v(xint1.xdac.xb0) v(xint1.xdac.y0) v(xint1.xdac.yb0)
.save v(xint2.xdac.x0) v(xint2.xdac.xb0) v(xint2.xdac.y0) v(xint2.xdac.yb0)
.save v(xint2.xdac.p) v(xint2.xdac.pb)
.save v(xint1.xdac.a2_ref) v(xint1.xdac.b2_ref) v(xint1.xdac.a3_ref) v(xint1.xdac.b3_ref)
.save v(xint1.xdac.a2_sum) v(xint1.xdac.b2_sum) v(xint1.xdac.a3_sum) v(xint1.xdac.b3_sum)
.save v(xint2.xdac.a2_ref) v(xint2.xdac.b2_ref) v(xint2.xdac.a3_ref) v(xint2.xdac.b3_ref)
.save v(xint2.xdac.a2_sum) v(xint2.xdac.b2_sum) v(xint2.xdac.a3_sum) v(xint2.xdac.b3_sum)
.save i(vddh)

.control
tran 0.02n 62n 0 0.05n

let half = vsup / 2
let halfh = vsuph / 2

* Each transition is searched from its CLK edge: phase 1 ends at 30 ns and phase 2 at 55 ns.
* Unit 0 holds code 1, so its X gates follow P1D and its Y gates P2D.
let edge = 29n
let n = 1
while n <= 2
  if n eq 1
    set oldl = p1
    set oldh = p1h
    set oldd = p1d
    set newl = p2
    set newh = p2h
    set newd = p2d
    set gaten = y0
    set gatep = yb0
  else
    set oldl = p2
    set oldh = p2h
    set oldd = p2d
    set newl = p1
    set newh = p1h
    set newd = p1d
    set gaten = x0
    set gatep = xb0
  end

  * previous phase's late phases off: clkgen's, the DAC's and the hv one
  meas tran t_old_h when v($oldh)=$&halfh fall=1 td=$&edge
  meas tran t_old_d1 when v(xint1.$oldd)=$&half fall=1 td=$&edge
  meas tran t_old_d2 when v(xint2.$oldd)=$&half fall=1 td=$&edge
  meas tran t_old_l when v($oldl)=$&half fall=1 td=$&edge

  * next phase's late phases on; the select must only beat those that close a switch
  meas tran t_new_l when v($newl)=$&half rise=1 td=$&edge
  meas tran t_new_h when v($newh)=$&halfh rise=1 td=$&edge
  meas tran t_new_d1 when v(xint1.$newd)=$&half rise=1 td=$&edge
  meas tran t_new_d2 when v(xint2.$newd)=$&half rise=1 td=$&edge

  * the two inner selects change at every strobe
  meas tran t_sel2 when v(d2)=$&half cross=1 td=$&edge
  meas tran t_sel3 when v(d3)=$&half cross=1 td=$&edge

  * reference switch gates of unit 0 in both arrays, and the b3 branch's
  meas tran t_g1n when v(xint1.xdac.$gaten)=$&half rise=1 td=$&edge
  meas tran t_g1p when v(xint1.xdac.$gatep)=$&half fall=1 td=$&edge
  meas tran t_g2n when v(xint2.xdac.$gaten)=$&half rise=1 td=$&edge
  meas tran t_g2p when v(xint2.xdac.$gatep)=$&half fall=1 td=$&edge
  meas tran t_g3n when v(xint2.xdac.p)=$&half rise=1 td=$&edge
  meas tran t_g3p when v(xint2.xdac.pb)=$&half fall=1 td=$&edge

  compose offs values $&t_old_h $&t_old_d1 $&t_old_d2 $&t_old_l
  compose ons values $&t_new_h $&t_new_d1 $&t_new_d2
  compose all_ons values $&t_new_l $&t_new_h $&t_new_d1 $&t_new_d2
  compose sels values $&t_sel2 $&t_sel3
  compose gates values $&t_g1n $&t_g1p $&t_g2n $&t_g2p $&t_g3n $&t_g3p

  let gap_ns = (vecmin(all_ons) - vecmax(offs)) * 1e9
  let select_margin_ns = (vecmin(ons) - vecmax(sels)) * 1e9
  let skew_early = (vecmin(gates) - t_new_h) * 1e9
  let skew_late = (vecmax(gates) - t_new_h) * 1e9
  let shift_rise = (t_new_h - t_new_l) * 1e9
  let shift_fall = (t_old_h - t_old_l) * 1e9
  echo "gap_ns = $&gap_ns"
  echo "select_margin_ns = $&select_margin_ns"
  echo "skew_ns = $&skew_early"
  echo "skew_ns = $&skew_late"

  * level shifter, rising edge first
  echo "levelshift_delay_ns = $&shift_rise"
  echo "levelshift_delay_ns = $&shift_fall"

  let edge = edge + 25n
  let n = n + 1
end

* Plates of units 2 and 3, whose codes change at every strobe. A plate pushed below VSS or
* above VDD while it floats would open its off switches and leak charge.
let plate_low_v = 10
let plate_over_vdd_v = -10
foreach plate xint1.xdac.a2_ref xint1.xdac.b2_ref xint1.xdac.a3_ref xint1.xdac.b3_ref xint1.xdac.a2_sum xint1.xdac.b2_sum xint1.xdac.a3_sum xint1.xdac.b3_sum xint2.xdac.a2_ref xint2.xdac.b2_ref xint2.xdac.a3_ref xint2.xdac.b3_ref xint2.xdac.a2_sum xint2.xdac.b2_sum xint2.xdac.a3_sum xint2.xdac.b3_sum
  meas tran plate_min min v($plate) from=5n to=62n
  meas tran plate_max max v($plate) from=5n to=62n
  if plate_min < plate_low_v
    let plate_low_v = plate_min
  end
  if plate_max - vsup > plate_over_vdd_v
    let plate_over_vdd_v = plate_max - vsup
  end
end
echo "plate_low_v = $&plate_low_v"
echo "plate_over_vdd_v = $&plate_over_vdd_v"

* VDDH power over one clock period, every hv gate of the modulator and the three shifters
meas tran vddh_current avg i(vddh) from=12n to=62n
let vddh_power_uw = -vddh_current * vsuph * 1e6
echo "vddh_power_uw = $&vddh_power_uw"
.endc
.end
