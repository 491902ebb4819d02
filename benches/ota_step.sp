* OTA small-step overshoot in both integrators' feedback networks, differential and common mode

* supplies and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbnc vbn vcmx vcmo bias

* CMFB phases at VDDH, 0.2 ns edges through 50 ohm
vp1 p1s 0 pulse({vddh} 0 22.85n 0.2n 0.2n 27.1n 50n)
vp2 p2s 0 pulse(0 {vddh} 25.15n 0.2n 0.2n 22.5n 50n)
rp1 p1s p1h 50
rp2 p2s p2h 50

* reset for the first 100 ns
vrst rsts 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rrst rsts rst 50
vrsth rsths 0 pwl(0 {vddh} 100n {vddh} 100.2n 0)
rrsth rsths rsth 50

* ladder centre tap for OTA2
vmids mids 0 0.6
rmid mids vmid 7.5k
xcmid vmid 0 cap_cmim w=36e-6 l=36e-6 m=1

* Reset levels for the outputs come from buffered copies, because a reset
* straight to VCMO would drag the bias cell's divider.
bcopy1 rlev1s 0 v=v(vcmo)
rcopy1 rlev1s rlev1 100
bcopy2 rlev2s 0 v=v(vmid)
rcopy2 rlev2s rlev2 100

* All steps come 0.75 ns after phase 1 begins, so the window up to 322.5 ns holds no clock edge.
* Each differential step moves the outputs by 20 mV. The common-mode kick moves the far plates
* of both load capacitors by 50 mV.
.param tstep=301n
vdiff1 diff1 0 pwl(0 0 {tstep} 0 {tstep+0.2n} -60m)
vdiff2 diff2 0 pwl(0 0 {tstep} 0 {tstep+0.2n} -8m)
vkick kick 0 pwl(0 0 {tstep} 0 {tstep+0.2n} 50m)
vzero zero 0 0
vcmi vcmi 0 0.6

.subckt drive diff vcm inp inn
bp inps 0 v=v(vcm)+v(diff)/2
bn inns 0 v=v(vcm)-v(diff)/2
rp inps inp 1k
rn inns inn 1k
.ends

* OTA1 with Cint 2.7 pF, 900 fF of input and DAC capacitance and 150 fF to ground on each
* summing node, 450 fF of next-stage sampling capacitance and wiring on each output
.subckt first diff kick vcmi rlev outp outn sump sumn vcmx vcmo vbp vbpc vbnc vbn p1h p2h rst rsth vdd vss
xdrive diff vcmi inp inn drive
xota sump sumn outp outn cmc vbp vbpc vbnc vdd vss ota1
xcmfb outp outn cmc vcmo vbn p1h p2h vdd vss cmfb
xcint1 outp sumn cap_cmim w=42.4e-6 l=42.4e-6 m=1
xcint2 outn sump cap_cmim w=42.4e-6 l=42.4e-6 m=1
xcin1 inp sump cap_cmim w=24.5e-6 l=24.5e-6 m=1
xcin2 inn sumn cap_cmim w=24.5e-6 l=24.5e-6 m=1
xccm1 sump vss cap_cmim w=10e-6 l=10e-6 m=1
xccm2 sumn vss cap_cmim w=10e-6 l=10e-6 m=1
xcload1 outp kick cap_cmim w=17.3e-6 l=17.3e-6 m=1
xcload2 outn kick cap_cmim w=17.3e-6 l=17.3e-6 m=1
xcwire1 outp vss cparasitic C=30f
xcwire2 outn vss cparasitic C=30f
xrsum1 sump rst vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrsum2 sumn rst vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrout1 outp rsth rlev vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xrout2 outn rsth rlev vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xrcmc cmc rst vbn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

* OTA2 with Cint 300 fF, 750 fF of input and DAC capacitance on each summing node and
* the comparators, resonator and wiring (about 200 fF) on each output
.subckt second diff kick vcmi rlev outp outn sump sumn vcmx vmid vbp vbpc vbnc vbn p1h p2h rst rsth vdd vss
xdrive diff vcmi inp inn drive
xota sump sumn outp outn cmc vbp vbpc vbnc vdd vss ota
xcmfb outp outn cmc vmid vbn p1h p2h vdd vss cmfb
xcint1 outp sumn cap_cmim w=14.1e-6 l=14.1e-6 m=1
xcint2 outn sump cap_cmim w=14.1e-6 l=14.1e-6 m=1
xcin1 inp sump cap_cmim w=22.3e-6 l=22.3e-6 m=1
xcin2 inn sumn cap_cmim w=22.3e-6 l=22.3e-6 m=1
xcload1 outp kick cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcload2 outn kick cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcwire1 outp vss cparasitic C=30f
xcwire2 outn vss cparasitic C=30f
xrsum1 sump rst vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrsum2 sumn rst vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrout1 outp rsth rlev vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xrout2 outn rsth rlev vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xrcmc cmc rst vbn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

* the differential instances double as the clock-edge reference for the kicked twins
xdiff1 diff1 zero vcmi rlev1 d1p d1n sd1p sd1n vcmx vcmo vbp vbpc vbnc vbn p1h p2h rst rsth vdd 0 first
xkick1 zero kick vcmi rlev1 k1p k1n sk1p sk1n vcmx vcmo vbp vbpc vbnc vbn p1h p2h rst rsth vdd 0 first
xdiff2 diff2 zero vcmi rlev2 d2p d2n sd2p sd2n vcmx vmid vbp vbpc vbnc vbn p1h p2h rst rsth vdd 0 second
xkick2 zero kick vcmi rlev2 k2p k2n sk2p sk2n vcmx vmid vbp vbpc vbnc vbn p1h p2h rst rsth vdd 0 second

.save v(d1p) v(d1n) v(k1p) v(k1n) v(d2p) v(d2n) v(k2p) v(k2n)
.tran 0.02n 322.6n 280n

.control
run
let overshoot = vector(4)
let k = 0

* differential steps: excess beyond the final value, in the direction of the step
foreach stage d1 d2
  let out = v({$stage}p)-v({$stage}n)
  meas tran before find out at=300.9n
  meas tran final find out at=322.5n
  meas tran lowest min out from=300.9n to=322.5n
  meas tran highest max out from=300.9n to=322.5n
  if final > before
    let excess = 100*(highest-final)/(final-before)
  else
    let excess = 100*(final-lowest)/(before-final)
  end
  if excess < 0
    let excess = 0
  end
  let overshoot[k] = excess
  let k = k + 1
end

* Common-mode kicks, taken against the twin without a kick so that the clock edges cancel:
* how far the recovery swings past the level held before the kick
foreach stage 1 2
  let cm = (v(k{$stage}p)+v(k{$stage}n)-v(d{$stage}p)-v(d{$stage}n))/2
  meas tran before find cm at=300.9n
  meas tran peak max cm from=300.9n to=322.5n
  meas tran lowest min cm from=300.9n to=322.5n
  let excess = 100*(before-lowest)/(peak-before)
  if excess < 0
    let excess = 0
  end
  let overshoot[k] = excess
  let k = k + 1
end

let dm1 = overshoot[0]
let dm2 = overshoot[1]
let cm1 = overshoot[2]
let cm2 = overshoot[3]
let worst = vecmax(overshoot)
echo "overshoot_dm_ota1_pct = $&dm1"
echo "overshoot_dm_ota2_pct = $&dm2"
echo "overshoot_cm_ota1_pct = $&cm1"
echo "overshoot_cm_ota2_pct = $&cm2"
echo "overshoot_pct = $&worst"
.endc
.end
