* Seven-level quantizer: six comparators on one rppd ladder

.subckt quantizer VP VN VREFP VREFN CMPCK CKR
+ FEN0 FEN1 FEN2 FEN3 FEN4 FEN5 FVAL0 FVAL1 FVAL2 FVAL3 FVAL4 FVAL5
+ D0 D1 D2 D3 D4 D5 Q10 Q11 Q12 Q13 Q14 Q15 Q20 Q21 Q22 Q23 Q24 Q25 VMID VDD VSS

xladder VREFP VREFN TM5 TM3 TM1 VMID TP1 TP3 TP5 VSS ladder

* thresholds -5/6 .. +5/6 of half full scale
xcomp0 VP VN TM5 TP5 CMPCK CKR FEN0 FVAL0 D0 Q10 Q20 VDD VSS comparator
xcomp1 VP VN TM3 TP3 CMPCK CKR FEN1 FVAL1 D1 Q11 Q21 VDD VSS comparator
xcomp2 VP VN TM1 TP1 CMPCK CKR FEN2 FVAL2 D2 Q12 Q22 VDD VSS comparator
xcomp3 VP VN TP1 TM1 CMPCK CKR FEN3 FVAL3 D3 Q13 Q23 VDD VSS comparator
xcomp4 VP VN TP3 TM3 CMPCK CKR FEN4 FVAL4 D4 Q14 Q24 VDD VSS comparator
xcomp5 VP VN TP5 TM5 CMPCK CKR FEN5 FVAL5 D5 Q15 Q25 VDD VSS comparator

.ends quantizer
