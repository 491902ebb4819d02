* OTA DC gain in both integrators' feedback networks, CMFB clocked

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

* Differential drive: ramp to the operating point, then a small step at 600 ns.
* The first integrator's capacitor ratio is 1/3, so -1.26 V puts its outputs at +0.21 V per side.
.param vstep=0.15 tstep=600n
vrest drest 0 pwl(0 0 {tstep} 0 {tstep+0.2n} {-vstep})
vpos dpos 0 pwl(0 0 100n 0 300n -1.26 {tstep} -1.26 {tstep+0.2n} {-1.26-vstep})
vneg dneg 0 pwl(0 0 100n 0 300n 1.26 {tstep} 1.26 {tstep+0.2n} {1.26-vstep})
vsecond dsecond 0 pwl(0 0 {tstep} 0 {tstep+0.2n} {-0.12*vstep})
vcmi vcmi 0 0.6

.subckt drive diff vcm inp inn
bp inps 0 v=v(vcm)+v(diff)/2
bn inns 0 v=v(vcm)-v(diff)/2
rp inps inp 1k
rn inns inn 1k
.ends

* OTA1 with Cint 2.7 pF, 900 fF of input and DAC capacitance and 150 fF to ground on each
* summing node, 450 fF of next-stage sampling capacitance and wiring on each output
.subckt first diff vcmi rlev outp outn sump sumn vcmx vcmo vbp vbpc vbnc vbn p1h p2h rst rsth vdd vss
xdrive diff vcmi inp inn drive
xota sump sumn outp outn cmc vbp vbpc vbnc vdd vss ota1
xcmfb outp outn cmc vcmo vbn p1h p2h vdd vss cmfb
xcint1 outp sumn cap_cmim w=42.4e-6 l=42.4e-6 m=1
xcint2 outn sump cap_cmim w=42.4e-6 l=42.4e-6 m=1
xcin1 inp sump cap_cmim w=24.5e-6 l=24.5e-6 m=1
xcin2 inn sumn cap_cmim w=24.5e-6 l=24.5e-6 m=1
xccm1 sump vss cap_cmim w=10e-6 l=10e-6 m=1
xccm2 sumn vss cap_cmim w=10e-6 l=10e-6 m=1
xcload1 outp vss cap_cmim w=17.3e-6 l=17.3e-6 m=1
xcload2 outn vss cap_cmim w=17.3e-6 l=17.3e-6 m=1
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
.subckt second diff vcmi rlev outp outn sump sumn vcmx vmid vbp vbpc vbnc vbn p1h p2h rst rsth vdd vss
xdrive diff vcmi inp inn drive
xota sump sumn outp outn cmc vbp vbpc vbnc vdd vss ota
xcmfb outp outn cmc vmid vbn p1h p2h vdd vss cmfb
xcint1 outp sumn cap_cmim w=14.1e-6 l=14.1e-6 m=1
xcint2 outn sump cap_cmim w=14.1e-6 l=14.1e-6 m=1
xcin1 inp sump cap_cmim w=22.3e-6 l=22.3e-6 m=1
xcin2 inn sumn cap_cmim w=22.3e-6 l=22.3e-6 m=1
xcload1 outp vss cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcload2 outn vss cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcwire1 outp vss cparasitic C=30f
xcwire2 outn vss cparasitic C=30f
xrsum1 sump rst vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrsum2 sumn rst vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrout1 outp rsth rlev vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xrout2 outn rsth rlev vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xrcmc cmc rst vbn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

xrest drest vcmi rlev1 restp restn srestp srestn vcmx vcmo vbp vbpc vbnc vbn p1h p2h rst rsth vdd 0 first
xpos dpos vcmi rlev1 posp posn sposp sposn vcmx vcmo vbp vbpc vbnc vbn p1h p2h rst rsth vdd 0 first
xneg dneg vcmi rlev1 negp negn snegp snegn vcmx vcmo vbp vbpc vbnc vbn p1h p2h rst rsth vdd 0 first
xsecond dsecond vcmi rlev2 secp secn ssecp ssecn vcmx vmid vbp vbpc vbnc vbn p1h p2h rst rsth vdd 0 second

.save v(restp) v(restn) v(srestp) v(srestn) v(posp) v(posn) v(sposp) v(sposn)
.save v(negp) v(negn) v(snegp) v(snegn) v(secp) v(secn) v(ssecp) v(ssecn) v(vmid)
.tran 0.1n 850n

.control
run

* both samples at the end of a phase 1, before and after the step
foreach stage rest pos neg sec
  let out = v({$stage}p)-v({$stage}n)
  let sum = v(s{$stage}p)-v(s{$stage}n)
  meas tran outbefore find out at=572.5n
  meas tran outafter find out at=822.5n
  meas tran sumbefore find sum at=572.5n
  meas tran sumafter find sum at=822.5n
  let gain_{$stage} = db(abs((outafter-outbefore)/(sumafter-sumbefore)))
end

let cmerror = (v(secp)+v(secn))/2-v(vmid)
meas tran cmerr find cmerror at=822.5n
let cmerr_mv = 1000*cmerr
compose gains values $&gain_rest $&gain_pos $&gain_neg $&gain_sec
let worst = vecmin(gains)

echo "gain_rest_db = $&gain_rest"
echo "gain_pos_db = $&gain_pos"
echo "gain_neg_db = $&gain_neg"
echo "gain_ota2_db = $&gain_sec"
echo "ota2_cm_error_mv = $&cmerr_mv"
echo "gain_db = $&worst"
.endc
.end
