v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Second integrator input branch, double sampled} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=X1P}
C {iopin.sym} -400 30 0 0 {name=p2 lab=X1N}
C {iopin.sym} -400 60 0 0 {name=p3 lab=S2P}
C {iopin.sym} -400 90 0 0 {name=p4 lab=S2N}
C {ipin.sym} -400 120 0 0 {name=p5 lab=VCMX}
C {ipin.sym} -400 150 0 0 {name=p6 lab=P1H}
C {ipin.sym} -400 180 0 0 {name=p7 lab=P2H}
C {ipin.sym} -400 210 0 0 {name=p8 lab=P1E}
C {ipin.sym} -400 240 0 0 {name=p9 lab=P2E}
C {iopin.sym} -400 270 0 0 {name=p10 lab=VSS}
T {Set 1, samples X1 while P1E is high} 0 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=CSP1 model=cap_cmim w=17.27e-6 l=17.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l11 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 600 130 0 0 {name=l12 sig_type=std_logic lab=AP1}
T {17.27 x 17.27 um: 450 fF} 620 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=CSN1 model=cap_cmim w=17.27e-6 l=17.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l13 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1000 130 0 0 {name=l14 sig_type=std_logic lab=AN1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MAP1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l15 sig_type=std_logic lab=X1P}
C {lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 20 30 0 0 {name=l17 sig_type=std_logic lab=AP1}
C {lab_pin.sym} 20 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {6u/0.45u ng=2: 570 ohm at 0.8 V (ss 125 C), 0.26 ns with 450 fF} 45 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MAN1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l19 sig_type=std_logic lab=X1N}
C {lab_pin.sym} -20 200 0 0 {name=l20 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=AN1}
C {lab_pin.sym} 20 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MSH1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l23 sig_type=std_logic lab=AP1}
C {lab_pin.sym} 280 400 0 0 {name=l24 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 320 430 0 0 {name=l25 sig_type=std_logic lab=AN1}
C {lab_pin.sym} 320 400 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {2u/0.45u: 1.8 kohm with 225 fF; both its sides float when it opens, so it stays small} 345 355 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 450 0 0 {name=CKP1 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 420 0 0 {name=l27 sig_type=std_logic lab=AP1}
C {lab_pin.sym} 600 480 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {50 fF: keeps plate b above ground when the plate-a switches open} 620 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 450 0 0 {name=CKN1 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 420 0 0 {name=l29 sig_type=std_logic lab=AN1}
C {lab_pin.sym} 1000 480 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MBP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 1380 0 0 0 {name=l32 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1420 30 0 0 {name=l33 sig_type=std_logic lab=VCMX}
C {lab_pin.sym} 1420 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {4u ng=2: 850 ohm (ss -40 C), 0.38 ns with 450 fF} 1445 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MBN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l35 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1380 200 0 0 {name=l36 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1420 230 0 0 {name=l37 sig_type=std_logic lab=VCMX}
C {lab_pin.sym} 1420 200 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MOP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l39 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 1780 0 0 0 {name=l40 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1820 30 0 0 {name=l41 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 1820 0 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {4u ng=2: as the reset switch; four load each summing node} 1845 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MON1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l43 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1780 200 0 0 {name=l44 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1820 230 0 0 {name=l45 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 1820 200 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {Set 2, samples X1 while P2E is high} 0 550 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CSP2 model=cap_cmim w=17.27e-6 l=17.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l47 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 600 830 0 0 {name=l48 sig_type=std_logic lab=AP2}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CSN2 model=cap_cmim w=17.27e-6 l=17.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l49 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1000 830 0 0 {name=l50 sig_type=std_logic lab=AN2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MAP2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l51 sig_type=std_logic lab=X1P}
C {lab_pin.sym} -20 700 0 0 {name=l52 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 20 730 0 0 {name=l53 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 20 700 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MAN2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l55 sig_type=std_logic lab=X1N}
C {lab_pin.sym} -20 900 0 0 {name=l56 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 20 930 0 0 {name=l57 sig_type=std_logic lab=AN2}
C {lab_pin.sym} 20 900 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1100 0 0 {name=MSH2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l59 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 280 1100 0 0 {name=l60 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 320 1130 0 0 {name=l61 sig_type=std_logic lab=AN2}
C {lab_pin.sym} 320 1100 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1150 0 0 {name=CKP2 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1120 0 0 {name=l63 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 600 1180 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 1150 0 0 {name=CKN2 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1120 0 0 {name=l65 sig_type=std_logic lab=AN2}
C {lab_pin.sym} 1000 1180 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MBP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l67 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 1380 700 0 0 {name=l68 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1420 730 0 0 {name=l69 sig_type=std_logic lab=VCMX}
C {lab_pin.sym} 1420 700 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MBN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l71 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1380 900 0 0 {name=l72 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1420 930 0 0 {name=l73 sig_type=std_logic lab=VCMX}
C {lab_pin.sym} 1420 900 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MOP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l75 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 1780 700 0 0 {name=l76 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1820 730 0 0 {name=l77 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 1820 700 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MON2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l79 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1780 900 0 0 {name=l80 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1820 930 0 0 {name=l81 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 1820 900 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {Wire loads} 0 1350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CWX1P model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l83 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 0 1530 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=CWX1N model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l85 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 200 1530 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=CWS2P model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l87 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 400 1530 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=CWS2N model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l89 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 600 1530 0 0 {name=l90 sig_type=std_logic lab=VSS}
