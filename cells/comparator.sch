v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=VP}
C {ipin.sym} -300 30 0 0 {name=p1 lab=VN}
C {ipin.sym} -300 60 0 0 {name=p2 lab=TP}
C {ipin.sym} -300 90 0 0 {name=p3 lab=TN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=CMPCK}
C {ipin.sym} -300 150 0 0 {name=p5 lab=CKR}
C {ipin.sym} -300 180 0 0 {name=p6 lab=FEN}
C {ipin.sym} -300 210 0 0 {name=p7 lab=FVAL}
C {opin.sym} -300 240 0 0 {name=p8 lab=D}
C {opin.sym} -300 270 0 0 {name=p9 lab=Q1}
C {opin.sym} -300 300 0 0 {name=p10 lab=Q2}
C {iopin.sym} -300 330 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=T}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CMPCK}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {2u: tail switch, sets the integration current} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l4 lab=A}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=VPI}
C {lab_pin.sym} 380 30 0 1 {name=l6 lab=T}
C {lab_pin.sym} 380 0 0 1 {name=l7 lab=VSS}
T {16u/0.5u: 8 um2 per input device for offset} 420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l8 lab=B}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=VNI}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=T}
C {lab_pin.sym} 740 0 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M3 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l12 lab=A}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=TNI}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=T}
C {lab_pin.sym} 1100 0 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M4 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l16 lab=B}
C {lab_pin.sym} 1420 0 0 0 {name=l17 lab=TPI}
C {lab_pin.sym} 1460 30 0 1 {name=l18 lab=T}
C {lab_pin.sym} 1460 0 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l20 lab=OL}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=OR}
C {lab_pin.sym} 1820 30 0 1 {name=l22 lab=A}
C {lab_pin.sym} 1820 0 0 1 {name=l23 lab=VSS}
T {4u/0.5u: latch offset, divided by the pairs' gain} 1860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l24 lab=OR}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=OL}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=B}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 220 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 340 220 0 0 {name=l29 lab=OR}
C {lab_pin.sym} 380 250 0 1 {name=l30 lab=OL}
C {lab_pin.sym} 380 220 0 1 {name=l31 lab=VDD}
T {2u/0.5u: latch offset} 420 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 220 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 700 220 0 0 {name=l33 lab=OL}
C {lab_pin.sym} 740 250 0 1 {name=l34 lab=OR}
C {lab_pin.sym} 740 220 0 1 {name=l35 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 220 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1060 220 0 0 {name=l37 lab=CMPCK}
C {lab_pin.sym} 1100 250 0 1 {name=l38 lab=OL}
C {lab_pin.sym} 1100 220 0 1 {name=l39 lab=VDD}
T {reset} 1140 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 220 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1420 220 0 0 {name=l41 lab=CMPCK}
C {lab_pin.sym} 1460 250 0 1 {name=l42 lab=OR}
C {lab_pin.sym} 1460 220 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1780 220 0 0 {name=l45 lab=CMPCK}
C {lab_pin.sym} 1820 250 0 1 {name=l46 lab=A}
C {lab_pin.sym} 1820 220 0 1 {name=l47 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=CMPCK}
C {lab_pin.sym} 20 470 0 1 {name=l50 lab=B}
C {lab_pin.sym} 20 440 0 1 {name=l51 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 440 0 0 {name=MPBL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 340 440 0 0 {name=l53 lab=OL}
C {lab_pin.sym} 380 470 0 1 {name=l54 lab=SET}
C {lab_pin.sym} 380 440 0 1 {name=l55 lab=VDD}
T {equal loads on OL and OR in either SR state} 420 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 440 0 0 {name=MNBL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l56 lab=SET}
C {lab_pin.sym} 700 440 0 0 {name=l57 lab=OL}
C {lab_pin.sym} 740 470 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 740 440 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 440 0 0 {name=MPBR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1060 440 0 0 {name=l61 lab=OR}
C {lab_pin.sym} 1100 470 0 1 {name=l62 lab=RST}
C {lab_pin.sym} 1100 440 0 1 {name=l63 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 440 0 0 {name=MNBR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l64 lab=RST}
C {lab_pin.sym} 1420 440 0 0 {name=l65 lab=OR}
C {lab_pin.sym} 1460 470 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1460 440 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 440 0 0 {name=MPSA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1780 440 0 0 {name=l69 lab=RST}
C {lab_pin.sym} 1820 470 0 1 {name=l70 lab=SN}
C {lab_pin.sym} 1820 440 0 1 {name=l71 lab=VDD}
T {SR latch, holds the decision through reset} 1860 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l72 lab=SN}
C {lab_pin.sym} -20 660 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 20 690 0 1 {name=l74 lab=Q}
C {lab_pin.sym} 20 660 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 660 0 0 {name=MNSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l76 lab=Q}
C {lab_pin.sym} 340 660 0 0 {name=l77 lab=RST}
C {lab_pin.sym} 380 690 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 380 660 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 660 0 0 {name=MNSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l80 lab=Q}
C {lab_pin.sym} 700 660 0 0 {name=l81 lab=QB}
C {lab_pin.sym} 740 690 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 740 660 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 660 0 0 {name=MPRA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1060 660 0 0 {name=l85 lab=SET}
C {lab_pin.sym} 1100 690 0 1 {name=l86 lab=RN}
C {lab_pin.sym} 1100 660 0 1 {name=l87 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 660 0 0 {name=MPRB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l88 lab=RN}
C {lab_pin.sym} 1420 660 0 0 {name=l89 lab=Q}
C {lab_pin.sym} 1460 690 0 1 {name=l90 lab=QB}
C {lab_pin.sym} 1460 660 0 1 {name=l91 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 660 0 0 {name=MNRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l92 lab=QB}
C {lab_pin.sym} 1780 660 0 0 {name=l93 lab=SET}
C {lab_pin.sym} 1820 690 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1820 660 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MNRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l96 lab=QB}
C {lab_pin.sym} -20 880 0 0 {name=l97 lab=Q}
C {lab_pin.sym} 20 910 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 880 0 0 {name=MPFE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 340 880 0 0 {name=l101 lab=FEN}
C {lab_pin.sym} 380 910 0 1 {name=l102 lab=FENB}
C {lab_pin.sym} 380 880 0 1 {name=l103 lab=VDD}
T {static} 420 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 880 0 0 {name=MNFE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l104 lab=FENB}
C {lab_pin.sym} 700 880 0 0 {name=l105 lab=FEN}
C {lab_pin.sym} 740 910 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 740 880 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 880 0 0 {name=MPX1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 1060 880 0 0 {name=l109 lab=FEN}
C {lab_pin.sym} 1100 910 0 1 {name=l110 lab=XP}
C {lab_pin.sym} 1100 880 0 1 {name=l111 lab=VDD}
T {unit select, AOI22} 1140 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 880 0 0 {name=MPX2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1420 880 0 0 {name=l113 lab=FVAL}
C {lab_pin.sym} 1460 910 0 1 {name=l114 lab=XP}
C {lab_pin.sym} 1460 880 0 1 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 880 0 0 {name=MPX3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l116 lab=XP}
C {lab_pin.sym} 1780 880 0 0 {name=l117 lab=FENB}
C {lab_pin.sym} 1820 910 0 1 {name=l118 lab=X}
C {lab_pin.sym} 1820 880 0 1 {name=l119 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPX4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l120 lab=XP}
C {lab_pin.sym} -20 1100 0 0 {name=l121 lab=Q}
C {lab_pin.sym} 20 1130 0 1 {name=l122 lab=X}
C {lab_pin.sym} 20 1100 0 1 {name=l123 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1100 0 0 {name=MNX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l124 lab=X}
C {lab_pin.sym} 340 1100 0 0 {name=l125 lab=FEN}
C {lab_pin.sym} 380 1130 0 1 {name=l126 lab=XN1}
C {lab_pin.sym} 380 1100 0 1 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1100 0 0 {name=MNX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l128 lab=XN1}
C {lab_pin.sym} 700 1100 0 0 {name=l129 lab=FVAL}
C {lab_pin.sym} 740 1130 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 740 1100 0 1 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1100 0 0 {name=MNX3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l132 lab=X}
C {lab_pin.sym} 1060 1100 0 0 {name=l133 lab=Q}
C {lab_pin.sym} 1100 1130 0 1 {name=l134 lab=XN2}
C {lab_pin.sym} 1100 1100 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1100 0 0 {name=MNX4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=l136 lab=XN2}
C {lab_pin.sym} 1420 1100 0 0 {name=l137 lab=FENB}
C {lab_pin.sym} 1460 1130 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1460 1100 0 1 {name=l139 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MPD l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1780 1100 0 0 {name=l141 lab=X}
C {lab_pin.sym} 1820 1130 0 1 {name=l142 lab=D}
C {lab_pin.sym} 1820 1100 0 1 {name=l143 lab=VDD}
T {three DAC branches, 40 fF plus wire} 1860 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MND l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l144 lab=D}
C {lab_pin.sym} -20 1320 0 0 {name=l145 lab=X}
C {lab_pin.sym} 20 1350 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l147 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1320 0 0 {name=MPCK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 340 1320 0 0 {name=l149 lab=CKR}
C {lab_pin.sym} 380 1350 0 1 {name=l150 lab=CKB}
C {lab_pin.sym} 380 1320 0 1 {name=l151 lab=VDD}
T {retiming clock} 420 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1320 0 0 {name=MNCK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l152 lab=CKB}
C {lab_pin.sym} 700 1320 0 0 {name=l153 lab=CKR}
C {lab_pin.sym} 740 1350 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 740 1320 0 1 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1320 0 0 {name=MPL11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 1060 1320 0 0 {name=l157 lab=Q}
C {lab_pin.sym} 1100 1350 0 1 {name=l158 lab=L1_PU}
C {lab_pin.sym} 1100 1320 0 1 {name=l159 lab=VDD}
T {Q1 latch, open while CKR low} 1140 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1320 0 0 {name=MPL12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 1 {name=l160 lab=L1_PU}
C {lab_pin.sym} 1420 1320 0 0 {name=l161 lab=CKR}
C {lab_pin.sym} 1460 1350 0 1 {name=l162 lab=L1_S}
C {lab_pin.sym} 1460 1320 0 1 {name=l163 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1320 0 0 {name=MNL12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l164 lab=L1_S}
C {lab_pin.sym} 1780 1320 0 0 {name=l165 lab=CKB}
C {lab_pin.sym} 1820 1350 0 1 {name=l166 lab=L1_PD}
C {lab_pin.sym} 1820 1320 0 1 {name=l167 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MNL11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l168 lab=L1_PD}
C {lab_pin.sym} -20 1540 0 0 {name=l169 lab=Q}
C {lab_pin.sym} 20 1570 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 20 1540 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1540 0 0 {name=MPL1O l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1510 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 340 1540 0 0 {name=l173 lab=L1_S}
C {lab_pin.sym} 380 1570 0 1 {name=l174 lab=Q1}
C {lab_pin.sym} 380 1540 0 1 {name=l175 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1540 0 0 {name=MNL1O l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l176 lab=Q1}
C {lab_pin.sym} 700 1540 0 0 {name=l177 lab=L1_S}
C {lab_pin.sym} 740 1570 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 740 1540 0 1 {name=l179 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1540 0 0 {name=MPL1K l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 1060 1540 0 0 {name=l181 lab=Q1}
C {lab_pin.sym} 1100 1570 0 1 {name=l182 lab=L1_S}
C {lab_pin.sym} 1100 1540 0 1 {name=l183 lab=VDD}
T {0.15u/1u: keeper, weak against the clocked inverter} 1140 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1540 0 0 {name=MNL1K l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1510 0 1 {name=l184 lab=L1_S}
C {lab_pin.sym} 1420 1540 0 0 {name=l185 lab=Q1}
C {lab_pin.sym} 1460 1570 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 1460 1540 0 1 {name=l187 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1540 0 0 {name=MPL21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 1780 1540 0 0 {name=l189 lab=Q}
C {lab_pin.sym} 1820 1570 0 1 {name=l190 lab=L2_PU}
C {lab_pin.sym} 1820 1540 0 1 {name=l191 lab=VDD}
T {Q2 master, open while CKR high} 1860 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MPL22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l192 lab=L2_PU}
C {lab_pin.sym} -20 1760 0 0 {name=l193 lab=CKB}
C {lab_pin.sym} 20 1790 0 1 {name=l194 lab=L2_S}
C {lab_pin.sym} 20 1760 0 1 {name=l195 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1760 0 0 {name=MNL22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1730 0 1 {name=l196 lab=L2_S}
C {lab_pin.sym} 340 1760 0 0 {name=l197 lab=CKR}
C {lab_pin.sym} 380 1790 0 1 {name=l198 lab=L2_PD}
C {lab_pin.sym} 380 1760 0 1 {name=l199 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1760 0 0 {name=MNL21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1730 0 1 {name=l200 lab=L2_PD}
C {lab_pin.sym} 700 1760 0 0 {name=l201 lab=Q}
C {lab_pin.sym} 740 1790 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 740 1760 0 1 {name=l203 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1760 0 0 {name=MPL2O l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1730 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 1060 1760 0 0 {name=l205 lab=L2_S}
C {lab_pin.sym} 1100 1790 0 1 {name=l206 lab=M}
C {lab_pin.sym} 1100 1760 0 1 {name=l207 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1760 0 0 {name=MNL2O l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1730 0 1 {name=l208 lab=M}
C {lab_pin.sym} 1420 1760 0 0 {name=l209 lab=L2_S}
C {lab_pin.sym} 1460 1790 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1460 1760 0 1 {name=l211 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1760 0 0 {name=MPL2K l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 1780 1760 0 0 {name=l213 lab=M}
C {lab_pin.sym} 1820 1790 0 1 {name=l214 lab=L2_S}
C {lab_pin.sym} 1820 1760 0 1 {name=l215 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MNL2K l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l216 lab=L2_S}
C {lab_pin.sym} -20 1980 0 0 {name=l217 lab=M}
C {lab_pin.sym} 20 2010 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 20 1980 0 1 {name=l219 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1980 0 0 {name=MPL31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1950 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} 340 1980 0 0 {name=l221 lab=M}
C {lab_pin.sym} 380 2010 0 1 {name=l222 lab=L3_PU}
C {lab_pin.sym} 380 1980 0 1 {name=l223 lab=VDD}
T {Q2 slave, open while CKR low} 420 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1980 0 0 {name=MPL32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1950 0 1 {name=l224 lab=L3_PU}
C {lab_pin.sym} 700 1980 0 0 {name=l225 lab=CKR}
C {lab_pin.sym} 740 2010 0 1 {name=l226 lab=L3_S}
C {lab_pin.sym} 740 1980 0 1 {name=l227 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1980 0 0 {name=MNL32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1950 0 1 {name=l228 lab=L3_S}
C {lab_pin.sym} 1060 1980 0 0 {name=l229 lab=CKB}
C {lab_pin.sym} 1100 2010 0 1 {name=l230 lab=L3_PD}
C {lab_pin.sym} 1100 1980 0 1 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1980 0 0 {name=MNL31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1950 0 1 {name=l232 lab=L3_PD}
C {lab_pin.sym} 1420 1980 0 0 {name=l233 lab=M}
C {lab_pin.sym} 1460 2010 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 1460 1980 0 1 {name=l235 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1980 0 0 {name=MPL3O l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1950 0 1 {name=l236 lab=VDD}
C {lab_pin.sym} 1780 1980 0 0 {name=l237 lab=L3_S}
C {lab_pin.sym} 1820 2010 0 1 {name=l238 lab=Q2}
C {lab_pin.sym} 1820 1980 0 1 {name=l239 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNL3O l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l240 lab=Q2}
C {lab_pin.sym} -20 2200 0 0 {name=l241 lab=L3_S}
C {lab_pin.sym} 20 2230 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l243 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2200 0 0 {name=MPL3K l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2170 0 1 {name=l244 lab=VDD}
C {lab_pin.sym} 340 2200 0 0 {name=l245 lab=Q2}
C {lab_pin.sym} 380 2230 0 1 {name=l246 lab=L3_S}
C {lab_pin.sym} 380 2200 0 1 {name=l247 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2200 0 0 {name=MNL3K l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l248 lab=L3_S}
C {lab_pin.sym} 700 2200 0 0 {name=l249 lab=Q2}
C {lab_pin.sym} 740 2230 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 740 2200 0 1 {name=l251 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 2420 0 0 {name=RFVP w=0.5u l=25.2u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 2390 0 0 {name=l300 lab=VP}
C {lab_pin.sym} 0 2450 0 0 {name=l301 lab=VPI}
T {25.2u: 13 kohm, about 3.5 ns with CF and the gate, long against the decision, short against a half-period} 60 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 2420 0 0 {name=CFVP w=11.5e-6 l=11.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 2390 0 0 {name=l302 lab=VPI}
C {lab_pin.sym} 360 2450 0 0 {name=l303 lab=VSS}
T {200 fF on every gate: each input takes its own kick, alike on all four} 420 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 2420 0 0 {name=RFVN w=0.5u l=25.2u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 720 2390 0 0 {name=l304 lab=VN}
C {lab_pin.sym} 720 2450 0 0 {name=l305 lab=VNI}
C {sg13g2_pr/cap_cmim.sym} 1080 2420 0 0 {name=CFVN w=11.5e-6 l=11.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 2390 0 0 {name=l306 lab=VNI}
C {lab_pin.sym} 1080 2450 0 0 {name=l307 lab=VSS}
C {sg13g2_pr/rppd.sym} 1440 2420 0 0 {name=RFTP w=0.5u l=25.2u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1440 2390 0 0 {name=l308 lab=TP}
C {lab_pin.sym} 1440 2450 0 0 {name=l309 lab=TPI}
C {sg13g2_pr/cap_cmim.sym} 1800 2420 0 0 {name=CFTP w=11.5e-6 l=11.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 2390 0 0 {name=l310 lab=TPI}
C {lab_pin.sym} 1800 2450 0 0 {name=l311 lab=VSS}
C {sg13g2_pr/rppd.sym} 2160 2420 0 0 {name=RFTN w=0.5u l=25.2u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 2160 2390 0 0 {name=l312 lab=TN}
C {lab_pin.sym} 2160 2450 0 0 {name=l313 lab=TNI}
C {sg13g2_pr/cap_cmim.sym} 2520 2420 0 0 {name=CFTN w=11.5e-6 l=11.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2520 2390 0 0 {name=l314 lab=TNI}
C {lab_pin.sym} 2520 2450 0 0 {name=l315 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2640 0 0 {name=CW1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 2610 0 0 {name=l316 lab=VP}
C {lab_pin.sym} 0 2670 0 0 {name=l317 lab=VSS}
T {wire at 0.15 fF/um: OUT2 share, 220 um over six cells} 60 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 2640 0 0 {name=CW2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 360 2610 0 0 {name=l318 lab=VN}
C {lab_pin.sym} 360 2670 0 0 {name=l319 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 2640 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 2610 0 0 {name=l320 lab=TP}
C {lab_pin.sym} 720 2670 0 0 {name=l321 lab=VSS}
T {tap line share} 780 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 2640 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 2610 0 0 {name=l322 lab=TN}
C {lab_pin.sym} 1080 2670 0 0 {name=l323 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 2640 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1440 2610 0 0 {name=l324 lab=CMPCK}
C {lab_pin.sym} 1440 2670 0 0 {name=l325 lab=VSS}
T {strobe trunk share, 200 um over six cells} 1500 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2640 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 2610 0 0 {name=l326 lab=CKR}
C {lab_pin.sym} 1800 2670 0 0 {name=l327 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2860 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2830 0 0 {name=l328 lab=FEN}
C {lab_pin.sym} 0 2890 0 0 {name=l329 lab=VSS}
T {select lines from the logic, 130 um} 60 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 2860 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 360 2830 0 0 {name=l330 lab=FVAL}
C {lab_pin.sym} 360 2890 0 0 {name=l331 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 2860 0 0 {name=CW9 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 720 2830 0 0 {name=l332 lab=D}
C {lab_pin.sym} 720 2890 0 0 {name=l333 lab=VSS}
T {to the three DAC branches, 400 um} 780 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 2860 0 0 {name=CW10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1080 2830 0 0 {name=l334 lab=Q1}
C {lab_pin.sym} 1080 2890 0 0 {name=l335 lab=VSS}
T {to the logic, 130 um} 1140 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 2860 0 0 {name=CW11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1440 2830 0 0 {name=l336 lab=Q2}
C {lab_pin.sym} 1440 2890 0 0 {name=l337 lab=VSS}
