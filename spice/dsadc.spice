* Telemetry delta-sigma ADC: second-order double-sampling modulator with a 7-level quantizer

.subckt dsadc INP INN VCMI VREFP VREFN CLK TEST_SHORT TEST_RESET
+ FORCE_EN0 FORCE_EN1 FORCE_EN2 FORCE_EN3 FORCE_EN4 FORCE_EN5
+ FORCE_VAL0 FORCE_VAL1 FORCE_VAL2 FORCE_VAL3 FORCE_VAL4 FORCE_VAL5
+ Q10 Q11 Q12 Q13 Q14 Q15 Q20 Q21 Q22 Q23 Q24 Q25 VDD VDDH VSS

* clocks
xclk CLK P1E P2E P1 P2 CMPCK CKR VDD VSS clkgen
xls1 P1 P1H P1HB VDD VDDH VSS levelshift
xls2 P2 P2H P2HB VDD VDDH VSS levelshift
xlsts TEST_SHORT TSH TSHB VDD VDDH VSS levelshift
xlsrst TEST_RESET RSTH RSTHB VDD VDDH VSS levelshift

xbias VDD VSS VBP VBPC VBNC VBN VCMX VCMO bias

* loop filter
xint1 INP INN VCMI X1P X1N VREFP VREFN VCMX VCMO VBP VBPC VBNC VBN
+ D0 D1 D2 D3 D4 D5 P1 P2 P1E P2E P1H P2H TSH TSHB TEST_RESET RSTH VDD VSS integrator1
xint2 X1P X1N OUT2P OUT2N VREFP VREFN VCMX VMID VBP VBPC VBNC VBN
+ D0 D1 D2 D3 D4 D5 P1 P2 P1E P2E P1H P2H TEST_RESET RSTH VDD VSS integrator2

xquant OUT2P OUT2N VREFP VREFN CMPCK CKR
+ FORCE_EN0 FORCE_EN1 FORCE_EN2 FORCE_EN3 FORCE_EN4 FORCE_EN5
+ FORCE_VAL0 FORCE_VAL1 FORCE_VAL2 FORCE_VAL3 FORCE_VAL4 FORCE_VAL5
+ D0 D1 D2 D3 D4 D5 Q10 Q11 Q12 Q13 Q14 Q15 Q20 Q21 Q22 Q23 Q24 Q25 VMID VDD VSS quantizer

.ends dsadc
