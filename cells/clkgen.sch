v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=CLK}
C {opin.sym} -300 30 0 0 {name=p1 lab=P1E}
C {opin.sym} -300 60 0 0 {name=p2 lab=P2E}
C {opin.sym} -300 90 0 0 {name=p3 lab=P1}
C {opin.sym} -300 120 0 0 {name=p4 lab=P2}
C {opin.sym} -300 150 0 0 {name=p5 lab=CMPCK}
C {opin.sym} -300 180 0 0 {name=p6 lab=CKR}
C {iopin.sym} -300 210 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=CLKB}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
T {input} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l4 lab=CLKB}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 380 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=CLKB}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=CLKD}
C {lab_pin.sym} 740 0 0 1 {name=l11 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l12 lab=CLKD}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=CLKB}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l17 lab=CLKB}
C {lab_pin.sym} 1460 30 0 1 {name=l18 lab=CKR}
C {lab_pin.sym} 1460 0 0 1 {name=l19 lab=VDD}
T {six comparators} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l20 lab=CKR}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=CLKB}
C {lab_pin.sym} 1820 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPE1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=CLKB}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=N1M}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=VDD}
T {non-overlap} 60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 220 0 0 {name=MPE1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l28 lab=N1M}
C {lab_pin.sym} 340 220 0 0 {name=l29 lab=D2}
C {lab_pin.sym} 380 250 0 1 {name=l30 lab=N1}
C {lab_pin.sym} 380 220 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 220 0 0 {name=MNE1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l32 lab=N1}
C {lab_pin.sym} 700 220 0 0 {name=l33 lab=CLKB}
C {lab_pin.sym} 740 250 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 740 220 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 220 0 0 {name=MNE1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l36 lab=N1}
C {lab_pin.sym} 1060 220 0 0 {name=l37 lab=D2}
C {lab_pin.sym} 1100 250 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1100 220 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 220 0 0 {name=MPE2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1420 220 0 0 {name=l41 lab=CLKD}
C {lab_pin.sym} 1460 250 0 1 {name=l42 lab=N2M}
C {lab_pin.sym} 1460 220 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=MPE2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l44 lab=N2M}
C {lab_pin.sym} 1780 220 0 0 {name=l45 lab=D1}
C {lab_pin.sym} 1820 250 0 1 {name=l46 lab=N2}
C {lab_pin.sym} 1820 220 0 1 {name=l47 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNE2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l48 lab=N2}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=CLKD}
C {lab_pin.sym} 20 470 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 440 0 0 {name=MNE2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l52 lab=N2}
C {lab_pin.sym} 340 440 0 0 {name=l53 lab=D1}
C {lab_pin.sym} 380 470 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 380 440 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 440 0 0 {name=MPO1A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 700 440 0 0 {name=l57 lab=N1}
C {lab_pin.sym} 740 470 0 1 {name=l58 lab=P1EB}
C {lab_pin.sym} 740 440 0 1 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 440 0 0 {name=MNO1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l60 lab=P1EB}
C {lab_pin.sym} 1060 440 0 0 {name=l61 lab=N1}
C {lab_pin.sym} 1100 470 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1100 440 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 440 0 0 {name=MPO1B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1420 440 0 0 {name=l65 lab=P1EB}
C {lab_pin.sym} 1460 470 0 1 {name=l66 lab=P1E}
C {lab_pin.sym} 1460 440 0 1 {name=l67 lab=VDD}
T {drives 150 fF} 1500 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=MNO1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l68 lab=P1E}
C {lab_pin.sym} 1780 440 0 0 {name=l69 lab=P1EB}
C {lab_pin.sym} 1820 470 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1820 440 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPO2A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l73 lab=N2}
C {lab_pin.sym} 20 690 0 1 {name=l74 lab=P2EB}
C {lab_pin.sym} 20 660 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 660 0 0 {name=MNO2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l76 lab=P2EB}
C {lab_pin.sym} 340 660 0 0 {name=l77 lab=N2}
C {lab_pin.sym} 380 690 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 380 660 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 660 0 0 {name=MPO2B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 700 660 0 0 {name=l81 lab=P2EB}
C {lab_pin.sym} 740 690 0 1 {name=l82 lab=P2E}
C {lab_pin.sym} 740 660 0 1 {name=l83 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 660 0 0 {name=MNO2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l84 lab=P2E}
C {lab_pin.sym} 1060 660 0 0 {name=l85 lab=P2EB}
C {lab_pin.sym} 1100 690 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1100 660 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 660 0 0 {name=MPT1 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 1420 660 0 0 {name=l89 lab=P1E}
C {lab_pin.sym} 1460 690 0 1 {name=l90 lab=L1B}
C {lab_pin.sym} 1460 660 0 1 {name=l91 lab=VDD}
T {late-phase delay} 1500 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 660 0 0 {name=MNT1 l=0.4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l92 lab=L1B}
C {lab_pin.sym} 1780 660 0 0 {name=l93 lab=P1E}
C {lab_pin.sym} 1820 690 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1820 660 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPT2 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l97 lab=P2E}
C {lab_pin.sym} 20 910 0 1 {name=l98 lab=L2B}
C {lab_pin.sym} 20 880 0 1 {name=l99 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 880 0 0 {name=MNT2 l=0.4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l100 lab=L2B}
C {lab_pin.sym} 340 880 0 0 {name=l101 lab=P2E}
C {lab_pin.sym} 380 910 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 380 880 0 1 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 880 0 0 {name=MPDA1 l=1.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 700 880 0 0 {name=l105 lab=L1B}
C {lab_pin.sym} 740 910 0 1 {name=l106 lab=DA1}
C {lab_pin.sym} 740 880 0 1 {name=l107 lab=VDD}
T {gap delay} 780 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 880 0 0 {name=MNDA1 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l108 lab=DA1}
C {lab_pin.sym} 1060 880 0 0 {name=l109 lab=L1B}
C {lab_pin.sym} 1100 910 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1100 880 0 1 {name=l111 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 880 0 0 {name=MPDA2 l=1.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1420 880 0 0 {name=l113 lab=DA1}
C {lab_pin.sym} 1460 910 0 1 {name=l114 lab=DA2}
C {lab_pin.sym} 1460 880 0 1 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 880 0 0 {name=MNDA2 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l116 lab=DA2}
C {lab_pin.sym} 1780 880 0 0 {name=l117 lab=DA1}
C {lab_pin.sym} 1820 910 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1820 880 0 1 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPDA3 l=1.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l121 lab=DA2}
C {lab_pin.sym} 20 1130 0 1 {name=l122 lab=D1}
C {lab_pin.sym} 20 1100 0 1 {name=l123 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1100 0 0 {name=MNDA3 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l124 lab=D1}
C {lab_pin.sym} 340 1100 0 0 {name=l125 lab=DA2}
C {lab_pin.sym} 380 1130 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 380 1100 0 1 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1100 0 0 {name=MPDB1 l=1.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 700 1100 0 0 {name=l129 lab=L2B}
C {lab_pin.sym} 740 1130 0 1 {name=l130 lab=DB1}
C {lab_pin.sym} 740 1100 0 1 {name=l131 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1100 0 0 {name=MNDB1 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l132 lab=DB1}
C {lab_pin.sym} 1060 1100 0 0 {name=l133 lab=L2B}
C {lab_pin.sym} 1100 1130 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1100 1100 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1100 0 0 {name=MPDB2 l=1.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1420 1100 0 0 {name=l137 lab=DB1}
C {lab_pin.sym} 1460 1130 0 1 {name=l138 lab=DB2}
C {lab_pin.sym} 1460 1100 0 1 {name=l139 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MNDB2 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l140 lab=DB2}
C {lab_pin.sym} 1780 1100 0 0 {name=l141 lab=DB1}
C {lab_pin.sym} 1820 1130 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1820 1100 0 1 {name=l143 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MPDB3 l=1.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} -20 1320 0 0 {name=l145 lab=DB2}
C {lab_pin.sym} 20 1350 0 1 {name=l146 lab=D2}
C {lab_pin.sym} 20 1320 0 1 {name=l147 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1320 0 0 {name=MNDB3 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l148 lab=D2}
C {lab_pin.sym} 340 1320 0 0 {name=l149 lab=DB2}
C {lab_pin.sym} 380 1350 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 380 1320 0 1 {name=l151 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1320 0 0 {name=MPL1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 700 1320 0 0 {name=l153 lab=L1B}
C {lab_pin.sym} 740 1350 0 1 {name=l154 lab=M1M}
C {lab_pin.sym} 740 1320 0 1 {name=l155 lab=VDD}
T {late phases} 780 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1320 0 0 {name=MPL1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 1 {name=l156 lab=M1M}
C {lab_pin.sym} 1060 1320 0 0 {name=l157 lab=P2E}
C {lab_pin.sym} 1100 1350 0 1 {name=l158 lab=M1}
C {lab_pin.sym} 1100 1320 0 1 {name=l159 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1320 0 0 {name=MNL1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 1 {name=l160 lab=M1}
C {lab_pin.sym} 1420 1320 0 0 {name=l161 lab=L1B}
C {lab_pin.sym} 1460 1350 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1460 1320 0 1 {name=l163 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1320 0 0 {name=MNL1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l164 lab=M1}
C {lab_pin.sym} 1780 1320 0 0 {name=l165 lab=P2E}
C {lab_pin.sym} 1820 1350 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 1820 1320 0 1 {name=l167 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MPL2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} -20 1540 0 0 {name=l169 lab=L2B}
C {lab_pin.sym} 20 1570 0 1 {name=l170 lab=M2M}
C {lab_pin.sym} 20 1540 0 1 {name=l171 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1540 0 0 {name=MPL2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1510 0 1 {name=l172 lab=M2M}
C {lab_pin.sym} 340 1540 0 0 {name=l173 lab=P1E}
C {lab_pin.sym} 380 1570 0 1 {name=l174 lab=M2}
C {lab_pin.sym} 380 1540 0 1 {name=l175 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1540 0 0 {name=MNL2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l176 lab=M2}
C {lab_pin.sym} 700 1540 0 0 {name=l177 lab=L2B}
C {lab_pin.sym} 740 1570 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 740 1540 0 1 {name=l179 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1540 0 0 {name=MNL2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 1 {name=l180 lab=M2}
C {lab_pin.sym} 1060 1540 0 0 {name=l181 lab=P1E}
C {lab_pin.sym} 1100 1570 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1100 1540 0 1 {name=l183 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1540 0 0 {name=MPQ1A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1510 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 1420 1540 0 0 {name=l185 lab=M1}
C {lab_pin.sym} 1460 1570 0 1 {name=l186 lab=P1B}
C {lab_pin.sym} 1460 1540 0 1 {name=l187 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1540 0 0 {name=MNQ1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l188 lab=P1B}
C {lab_pin.sym} 1780 1540 0 0 {name=l189 lab=M1}
C {lab_pin.sym} 1820 1570 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 1820 1540 0 1 {name=l191 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MPQ1B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} -20 1760 0 0 {name=l193 lab=P1B}
C {lab_pin.sym} 20 1790 0 1 {name=l194 lab=P1}
C {lab_pin.sym} 20 1760 0 1 {name=l195 lab=VDD}
T {drives 150 fF} 60 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1760 0 0 {name=MNQ1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1730 0 1 {name=l196 lab=P1}
C {lab_pin.sym} 340 1760 0 0 {name=l197 lab=P1B}
C {lab_pin.sym} 380 1790 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 380 1760 0 1 {name=l199 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1760 0 0 {name=MPQ2A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1730 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 700 1760 0 0 {name=l201 lab=M2}
C {lab_pin.sym} 740 1790 0 1 {name=l202 lab=P2B}
C {lab_pin.sym} 740 1760 0 1 {name=l203 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1760 0 0 {name=MNQ2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1730 0 1 {name=l204 lab=P2B}
C {lab_pin.sym} 1060 1760 0 0 {name=l205 lab=M2}
C {lab_pin.sym} 1100 1790 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1100 1760 0 1 {name=l207 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1760 0 0 {name=MPQ2B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1730 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 1420 1760 0 0 {name=l209 lab=P2B}
C {lab_pin.sym} 1460 1790 0 1 {name=l210 lab=P2}
C {lab_pin.sym} 1460 1760 0 1 {name=l211 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1760 0 0 {name=MNQ2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 1 {name=l212 lab=P2}
C {lab_pin.sym} 1780 1760 0 0 {name=l213 lab=P2B}
C {lab_pin.sym} 1820 1790 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1820 1760 0 1 {name=l215 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=MPSA l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} -20 1980 0 0 {name=l217 lab=P1}
C {lab_pin.sym} 20 2010 0 1 {name=l218 lab=SM}
C {lab_pin.sym} 20 1980 0 1 {name=l219 lab=VDD}
T {strobe, six comparators} 60 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1980 0 0 {name=MPSB l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1950 0 1 {name=l220 lab=SM}
C {lab_pin.sym} 340 1980 0 0 {name=l221 lab=P2}
C {lab_pin.sym} 380 2010 0 1 {name=l222 lab=CMPCK}
C {lab_pin.sym} 380 1980 0 1 {name=l223 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1980 0 0 {name=MNSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1950 0 1 {name=l224 lab=CMPCK}
C {lab_pin.sym} 700 1980 0 0 {name=l225 lab=P1}
C {lab_pin.sym} 740 2010 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 740 1980 0 1 {name=l227 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1980 0 0 {name=MNSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1950 0 1 {name=l228 lab=CMPCK}
C {lab_pin.sym} 1060 1980 0 0 {name=l229 lab=P2}
C {lab_pin.sym} 1100 2010 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 1100 1980 0 1 {name=l231 lab=VSS}
T {Wire loads at 0.2 fF per um of routed Metal2} 0 2300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 2450 0 0 {name=CWCLK model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2420 0 0 {name=lw0a sig_type=std_logic lab=CLK}
C {lab_pin.sym} 0 2480 0 0 {name=lw0b sig_type=std_logic lab=VSS}
T {100 um from the macro edge} 40 2495 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 2450 0 0 {name=CWP1E model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 400 2420 0 0 {name=lw1a sig_type=std_logic lab=P1E}
C {lab_pin.sym} 400 2480 0 0 {name=lw1b sig_type=std_logic lab=VSS}
T {300 um to both integrators} 440 2495 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 2450 0 0 {name=CWP2E model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 800 2420 0 0 {name=lw2a sig_type=std_logic lab=P2E}
C {lab_pin.sym} 800 2480 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2450 0 0 {name=CWP1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1200 2420 0 0 {name=lw3a sig_type=std_logic lab=P1}
C {lab_pin.sym} 1200 2480 0 0 {name=lw3b sig_type=std_logic lab=VSS}
T {250 um to the shifters and both DAC phase cells} 1240 2495 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2450 0 0 {name=CWP2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 2420 0 0 {name=lw4a sig_type=std_logic lab=P2}
C {lab_pin.sym} 1600 2480 0 0 {name=lw4b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 2450 0 0 {name=CWCMPCK model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2000 2420 0 0 {name=lw5a sig_type=std_logic lab=CMPCK}
C {lab_pin.sym} 2000 2480 0 0 {name=lw5b sig_type=std_logic lab=VSS}
T {200 um along six comparators} 2040 2495 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2450 0 0 {name=CWCKR model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2400 2420 0 0 {name=lw6a sig_type=std_logic lab=CKR}
C {lab_pin.sym} 2400 2480 0 0 {name=lw6b sig_type=std_logic lab=VSS}
