* Bias start-up from a zero supply, 1 us and 100 us ramps

* one bias cell on each ramp; the cell has no VDDH pin, so only VDD ramps
vfast vddfast 0 pwl(0 0 1u {vdd})
vslow vddslow 0 pwl(0 0 100u {vdd})
xfast vddfast 0 vbpfast vbpcfast vbncfast vbnfast vcmxfast vcmofast bias
xslow vddslow 0 vbpslow vbpcslow vbncslow vbnslow vcmxslow vcmoslow bias

* one OTA current-source finger on each VBP, drain held at half the supply
xmfast dfast vbpfast vddfast vddfast sg13_lv_pmos w=10u l=0.5u ng=1 m=1
xmslow dslow vbpslow vddslow vddslow sg13_lv_pmos w=10u l=0.5u ng=1 m=1
bhalffast hfast 0 v=v(vddfast)/2
bhalfslow hslow 0 v=v(vddslow)/2
vsensefast dfast hfast 0
vsenseslow dslow hslow 0

.save i(vsensefast) i(vsenseslow)
.tran 10n 160u

.control
run

* 5 us after each ramp ends, against the value at the end of the run
meas tran fast find i(vsensefast) at=6u
meas tran slow find i(vsenseslow) at=105u
meas tran fastend find i(vsensefast) at=159u
meas tran slowend find i(vsenseslow) at=159u
let error_fast = 100*abs(fast-fastend)/fastend
let error_slow = 100*abs(slow-slowend)/slowend
if error_fast > error_slow
  let worst = error_fast
else
  let worst = error_slow
end
let finger_ua = 1e6*fastend
echo "bias_finger_ua = $&finger_ua"
echo "error_fast_pct = $&error_fast"
echo "error_slow_pct = $&error_slow"
echo "error_pct = $&worst"
.endc
.end
