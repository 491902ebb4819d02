model: OTA1 output noise in integrator 1's transfer (.noise)

vdd vdd 0 {vdd}
vprobe probe 0 dc 0 ac 1
rprobe probe 0 1k noisy=0
xbias vdd 0 vbp vbpc vbnc vbn vcmx vcmo bias
ecm cmc 0 vol='v(vbn) + 20 * ((v(outp) + v(outn)) / 2 - v(vcmo))'
efbp fbp 0 vol='v(vcmx) - (v(outp) - v(outn)) / 2'
efbn fbn 0 vol='v(vcmx) + (v(outp) - v(outn)) / 2'
rfbp fbp sump 1g noisy=0
rfbn fbn sumn 1g noisy=0
xota sump sumn outp outn cmc vbp vbpc vbnc vdd 0 ota1
xcint1 outp sumn cap_cmim w=42.4e-6 l=42.4e-6 m=1
xcint2 outn sump cap_cmim w=42.4e-6 l=42.4e-6 m=1
xcin1 sump vcmx cap_cmim w=24.5e-6 l=24.5e-6 m=1
xcin2 sumn vcmx cap_cmim w=24.5e-6 l=24.5e-6 m=1
xccm1 sump 0 cap_cmim w=10e-6 l=10e-6 m=1
xccm2 sumn 0 cap_cmim w=10e-6 l=10e-6 m=1
xcload1 outp 0 cap_cmim w=17.3e-6 l=17.3e-6 m=1
xcload2 outn 0 cap_cmim w=17.3e-6 l=17.3e-6 m=1
xcwire1 outp 0 cparasitic C=30f
xcwire2 outn 0 cparasitic C=30f
xcfb1 outp cmc cap_cmim w=10e-6 l=10e-6 m=1
xcfb2 outn cmc cap_cmim w=10e-6 l=10e-6 m=1

.control
noise v(outp, outn) vprobe dec 20 1k 20g
setplot noise2
let total = onoise_total
echo "output_noise_total = $&total"
.endc
.end
