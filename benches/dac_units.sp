dac_units: charge of each DAC unit and of the input units of integrator 1's array

* supplies and shared references
vdd vdd 0 {vdd}
vrp vrp_src 0 0.9
rrp vrp_src vrefp 20
crp vrefp 0 100p
vrn vrn_src 0 0.3
rrn vrn_src vrefn 20
crn vrefn 0 100p
vcmx vcmx_src 0 0.3
rcmx vcmx_src vcmx 20

* The summing nodes are held at VCMX by sources, so their currents are the charge an ideal integrator would take.
vs1p s1p 0 0.3
vs1n s1n 0 0.3
vx1p x1p 0 0.6
vx1n x1n 0 0.6

* phase 1 held throughout
vp1 p1_src 0 {vdd}
rp1 p1_src p1 50
vp2 p2_src 0 0
rp2 p2_src p2 50
vp1e p1e_src 0 {vdd}
rp1e p1e_src p1e 50
vp2e p2e_src 0 0
rp2e p2e_src p2e 50

* Every unit starts at D = 1 and falls to 0 in turn, 40 ns apart, which swaps its two reference plates.
* Then IA and IB rise by the same 0.6 V.
vd0 d0_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vd1 d1_src 0 pwl(0 {vdd} 60n {vdd} 60.2n 0)
vd2 d2_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vd3 d3_src 0 pwl(0 {vdd} 140n {vdd} 140.2n 0)
vd4 d4_src 0 pwl(0 {vdd} 180n {vdd} 180.2n 0)
vd5 d5_src 0 pwl(0 {vdd} 220n {vdd} 220.2n 0)
rd0 d0_src d0 50
rd1 d1_src d1 50
rd2 d2_src d2 50
rd3 d3_src d3 50
rd4 d4_src d4 50
rd5 d5_src d5 50
via ia_src 0 pwl(0 0.3 260n 0.3 260.2n 0.9)
vib ib_src 0 pwl(0 0.3 300n 0.3 300.2n 0.9)
ria ia_src ia 50
rib ib_src ib 50

xdut ia ib s1p s1n x1p x1n vrefp vrefn vcmx d0 d1 d2 d3 d4 d5 p1 p2 p1e p2e vdd 0 dac_array

.save i(vs1p) i(vs1n)

.control
* The step limit resolves the current spikes of the plate swaps. With gear at 0.05 ns the charge
* of the input step came out 1 % low on the schematic.
tran 0.02n 340n 0 0.02n

* charge of each transfer: into S1P from plates A minus into S1N from plates B
let q = vector(6)
let k = 0
while k < 6
  let start = 18n + k * 40n
  let stop = start + 38n
  meas tran qp integ i(vs1p) from=$&start to=$&stop
  meas tran qn integ i(vs1n) from=$&start to=$&stop
  let q[k] = qp - qn
  let k = k + 1
end
meas tran qa integ i(vs1p) from=258n to=296n
meas tran qb integ i(vs1n) from=298n to=336n
let q_input = (qa + qb) / 6

let q_mean = mean(q)
let spread_pct = 100 * vecmax(abs(q / q_mean - 1))
let input_ratio_pct = 100 * (q_input / q_mean - 1)
let unit_fc = q_mean * 1e15
echo "unit_fc = $&unit_fc"
echo "unit_spread_pct = $&spread_pct"
echo "input_ratio_pct = $&input_ratio_pct"
let k = 0
while k < 6
  let deviation = 100 * (q[k] / q_mean - 1)
  echo "unit$&k deviation_pct $&deviation"
  let k = k + 1
end
.endc
.end
