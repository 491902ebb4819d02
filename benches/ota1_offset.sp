* OTA1 input-referred offset at integrator 1's operating point (schematic, mismatch)

vdd vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbnc vbn vcmx vcmo bias

* Unity feedback through ideal sources holds the summing nodes at VCMX, as the integrator's
* switched capacitors do. The summing nodes' difference is then the offset to within 1/A.
esump sump 0 vol='v(vcmx) - (v(outp) - v(outn))/2'
esumn sumn 0 vol='v(vcmx) + (v(outp) - v(outn))/2'

* The clocked CMFB has no DC operating point, so a common-mode loop around VBN stands in
* for it and holds the outputs at VCMO.
ecmc cmc 0 vol='v(vbn) + 20 * ((v(outp) + v(outn))/2 - v(vcmo))'

xota sump sumn outp outn cmc vbp vbpc vbnc vdd 0 ota1
cout1 outp 0 1p
cout2 outn 0 1p

.control
op
let offset_mv = 1000 * (v(sump) - v(sumn))
let cmc_error_mv = 1000 * (v(cmc) - v(vbn))
echo "offset_mv = $&offset_mv"
echo "cmc_error_mv = $&cmc_error_mv"
.endc
.end
