model: OTA1 and OTA2 summing-node error against output (DC)

vdd vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbnc vbn vcmx vcmo bias
vmid vmid 0 0.6
vset set 0 0

* summing nodes follow the output's distance from the set difference, as in ota1_offset
e1p s1p 0 vol='v(vcmx) - (v(o1p) - v(o1n) - v(set)) / 2'
e1n s1n 0 vol='v(vcmx) + (v(o1p) - v(o1n) - v(set)) / 2'
e1cm cmc1 0 vol='v(vbn) + 20 * ((v(o1p) + v(o1n)) / 2 - v(vcmo))'
xota1 s1p s1n o1p o1n cmc1 vbp vbpc vbnc vdd 0 ota1

e2p s2p 0 vol='v(vcmx) - (v(o2p) - v(o2n) - v(set)) / 2'
e2n s2n 0 vol='v(vcmx) + (v(o2p) - v(o2n) - v(set)) / 2'
e2cm cmc2 0 vol='v(vbn) + 20 * ((v(o2p) + v(o2n)) / 2 - v(vmid))'
xota2 s2p s2n o2p o2n cmc2 vbp vbpc vbnc vdd 0 ota

.control
dc vset -0.5 0.5 0.05
let x1 = v(o1p) - v(o1n)
let e1 = v(s1p) - v(s1n)
let x2 = v(o2p) - v(o2n)
let e2 = v(s2p) - v(s2n)
wrdata ota_sweep.txt x1 e1 x2 e2
let points = length(x1)
echo "ota_points = $&points"
.endc
.end
