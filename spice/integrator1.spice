* First integrator: bilinear input, fully floating bilinear DAC, OTA1 with SC CMFB

.subckt integrator1 INP INN VCMI X1P X1N VREFP VREFN VCMX VCMO VBP VBPC VBNC VBN
+ D0 D1 D2 D3 D4 D5 P1 P2 P1E P2E P1H P2H TSH TSHB RST RSTH VDD VSS

xsampler INP INN VCMI IA IB P1H P2H TSH TSHB VSS sampler

* The DAC's reference plates connect on phases that wait for the level-shifted ones, so that
* they meet the input plates' hv switches on one edge.
xphase P1 P2 P1H P2H P1D P2D VDD VSS dacphase
xdac IA IB S1P S1N X1P X1N VREFP VREFN VCMX D0 D1 D2 D3 D4 D5 P1D P2D P1E P2E VDD VSS dac_array

xota S1P S1N X1P X1N CMC VBP VBPC VBNC VDD VSS ota1
xcmfb X1P X1N CMC VCMO VBN P1H P2H VDD VSS cmfb

* test mode only: empties Cint1 before each incremental reading
xreset RST RSTH X1P X1N S1P S1N VSS intreset

.ends integrator1
