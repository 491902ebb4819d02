model: charge of each unit of integrator 1's array

vdd vdd 0 {vdd}
vrp vrp_src 0 0.9
rrp vrp_src vrefp 20
crp vrefp 0 100p
vrn vrn_src 0 0.3
rrn vrn_src vrefn 20
crn vrefn 0 100p
vcmx vcmx_src 0 0.3
rcmx vcmx_src vcmx 20
eop op 0 vol='0.3 - 1e5 * (v(s1p) - 0.3)'
eon on 0 vol='0.3 - 1e5 * (v(s1n) - 0.3)'
cfp op s1p 1p
cfn on s1n 1p
* 100 Mohm across each integrator sets its operating point near 0.3 V: without it the
* switches' leakage at 125 C put OP at -680 V, and reltol on that value rounded the steps to
* 0.1 fC. The 100 us time constant droops a step by 0.02 % over the 19 ns to its reading.
rfp op s1p 100meg
rfn on s1n 100meg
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
vd0 d0_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rd0 d0_src d0 50
vd1 d1_src 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
rd1 d1_src d1 50
vd2 d2_src 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rd2 d2_src d2 50
vd3 d3_src 0 pwl(0 {vdd} 70n {vdd} 70.2n 0)
rd3 d3_src d3 50
vd4 d4_src 0 pwl(0 {vdd} 90n {vdd} 90.2n 0)
rd4 d4_src d4 50
vd5 d5_src 0 pwl(0 {vdd} 110n {vdd} 110.2n 0)
rd5 d5_src d5 50
via ia_src 0 pwl(0 0.3 130n 0.3 130.2n 0.9)
vib ib_src 0 pwl(0 0.3 150n 0.3 150.2n 0.9)
ria ia_src ia 50
rib ib_src ib 50

xdut ia ib s1p s1n x1p x1n vrefp vrefn vcmx d0 d1 d2 d3 d4 d5 p1 p2 p1e p2e vdd 0 dac_array
.option klu
.save v(op) v(on)

.control
tran 0.1n 170n
let swing = v(op) - v(on)
meas tran before0 find swing at=9n
meas tran after0 find swing at=28n
meas tran before1 find swing at=29n
meas tran after1 find swing at=48n
meas tran before2 find swing at=49n
meas tran after2 find swing at=68n
meas tran before3 find swing at=69n
meas tran after3 find swing at=88n
meas tran before4 find swing at=89n
meas tran after4 find swing at=108n
meas tran before5 find swing at=109n
meas tran after5 find swing at=128n
meas tran before6 find swing at=129n
meas tran after6 find swing at=148n
meas tran before7 find swing at=149n
meas tran after7 find swing at=168n
let q = 1000 * (before0 - after0)
echo "unit0_fc = $&q"
let q = 1000 * (before1 - after1)
echo "unit1_fc = $&q"
let q = 1000 * (before2 - after2)
echo "unit2_fc = $&q"
let q = 1000 * (before3 - after3)
echo "unit3_fc = $&q"
let q = 1000 * (before4 - after4)
echo "unit4_fc = $&q"
let q = 1000 * (before5 - after5)
echo "unit5_fc = $&q"
let q = 1000 * (before6 - after6 - before7 + after7) / 6
echo "input_fc = $&q"
.endc
.end
