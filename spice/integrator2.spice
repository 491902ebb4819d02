* Second integrator: double-sampled input from X1, floating b2 and direct b3 DAC branches

.subckt integrator2 X1P X1N OUT2P OUT2N VREFP VREFN VCMX VMID VBP VBPC VBNC VBN
+ D0 D1 D2 D3 D4 D5 P1 P2 P1E P2E P1H P2H RST RSTH VDD VSS

xsampler X1P X1N S2P S2N VCMX P1H P2H P1E P2E VSS sampler2

* reference plates on the same edge as sampler2's hv switches
xphase P1 P2 P1H P2H P1D P2D VDD VSS dacphase
xdac S2P S2N OUT2P OUT2N VREFP VREFN D0 D1 D2 D3 D4 D5 P1D P2D P1E P2E VDD VSS dac_array2

* output common mode on the ladder's centre tap, shared with the comparators' threshold pairs
xota S2P S2N OUT2P OUT2N CMC VBP VBPC VBNC VDD VSS ota
xcmfb OUT2P OUT2N CMC VMID VBN P1H P2H VDD VSS cmfb

* test mode only: empties Cint2 before each incremental reading
xreset RST RSTH OUT2P OUT2N S2P S2N VSS intreset

.ends integrator2
