* Comparator offset at the outermost threshold (k = 5), slow ramp, schematic

vdd vdd 0 {vdd}

* references, off chip
vrefp refp 0 0.9
rrefp refp vrefp 20
crefp vrefp 0 100p
vrefn refn 0 0.3
rrefn refn vrefn 20
crefn vrefn 0 100p

xladder vrefp vrefn tm5 tm3 tm1 vmid tp1 tp3 tp5 0 ladder

* Second integrator's outputs, each through the same source impedance as a ladder tap
* (7.5 kohm and the tap's 20 x 20 um capacitor), so that the input pairs' kickback cancels at
* the trip point as it does between two taps. Common mode at VMID plus a 5 mV CMFB error; the
* difference starts at vstart and rises by vrate volts per microsecond.
vstart start 0 0.17
vrate rate 0 0.4
bramp vd 0 v = v(start) + v(rate)*time*1e6
evp vps 0 vol='v(vmid) + 0.005 + v(vd)/2'
evn vns 0 vol='v(vmid) + 0.005 - v(vd)/2'
rvp vps vp 7.5k
rvn vns vn 7.5k
xcvp vp 0 cap_cmim w=20e-6 l=20e-6 m=1
xcvn vn 0 cap_cmim w=20e-6 l=20e-6 m=1

* Strobe at 40 MHz, held high for 4 ns rather than clkgen's 2.2 to 2.7 ns so that a decision a
* fraction of a millivolt from the trip point has time to resolve. A decision cut short by the
* reset leaves the SR latch at its last value and would read the trip point late. CKR stays low,
* because the retiming latches play no part in the decision and clocking them costs run time.
vcmp cmps 0 pulse(0 {vdd} 0.8n 0.2n 0.2n 3.8n 25n)
rcmp cmps cmpck 50

xcomp vp vn tp5 tm5 cmpck 0 0 0 d q1 q2 vdd 0 comparator
xcd d 0 cparasitic C=50f
xcq1 q1 0 cparasitic C=5f
xcq2 q2 0 cparasitic C=5f

.save v(d) v(vd)
.csparam vsup={vdd}
.control
let vhalf = vsup/2

* Three upward ramps, each starting below the last trip point: 10, 1.6 and 0.4 mV a decision.
* The first decision of a pass only sets the SR latch, so each measure skips 20 ns.
tran 1n 0.35u
meas tran trip1 find v(vd) when v(d)=$&vhalf rise=1 td=20n

let start2 = trip1 - 0.012 - 0.064*0.0258
alter vstart dc = $&start2
alter vrate dc = 0.064
tran 1n 0.26u
meas tran trip2 find v(vd) when v(d)=$&vhalf rise=1 td=20n

let start3 = trip2 - 0.0024 - 0.016*0.0258
alter vstart dc = $&start3
alter vrate dc = 0.016
tran 1n 0.26u
meas tran trip3 find v(vd) when v(d)=$&vhalf rise=1 td=20n

* the trip point lies within one step below the first decision for 1
let offset = (trip3 - 0.0002 - 0.25)*1000
echo "offset_mv = $&offset"
.endc
.end
