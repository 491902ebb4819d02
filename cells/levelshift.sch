v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VDD to VDDH level shifter with cut-off pull-ups} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IN}
C {opin.sym} -300 30 0 0 {name=p1 lab=OUT}
C {opin.sym} -300 60 0 0 {name=p2 lab=OUTB}
C {iopin.sym} -300 90 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -300 150 0 0 {name=p5 lab=VSS}
T {input pair} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=INB}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
T {4u/2u: INB drives the 16u gate of MN2} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MNI l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l4 lab=INB}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 380 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MN1 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l8 lab=XB}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l11 lab=VSS}
T {16u/0.45u: only 1.08 V of gate drive at slow} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MN2 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l12 lab=X}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=INB}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l15 lab=VSS}
T {four fingers halve the drain capacitance} 1140 45 0 0 0.2 0.2 {}
T {pull-ups} 0 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MP1 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l16 lab=XBPULL}
C {lab_pin.sym} -20 220 0 0 {name=l17 lab=X}
C {lab_pin.sym} 20 250 0 1 {name=l18 lab=XB}
C {lab_pin.sym} 20 220 0 1 {name=l19 lab=VDDH}
T {6u: raises XB as soon as X falls} 60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 220 0 0 {name=MC1 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l20 lab=VDDH}
C {lab_pin.sym} 340 220 0 0 {name=l21 lab=OUTB}
C {lab_pin.sym} 380 250 0 1 {name=l22 lab=XBPULL}
C {lab_pin.sym} 380 220 0 1 {name=l23 lab=VDDH}
T {cut-off, open while XB is high} 420 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 220 0 0 {name=MP2 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l24 lab=XPULL}
C {lab_pin.sym} 700 220 0 0 {name=l25 lab=XB}
C {lab_pin.sym} 740 250 0 1 {name=l26 lab=X}
C {lab_pin.sym} 740 220 0 1 {name=l27 lab=VDDH}
T {6u: raises X as soon as XB falls} 780 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 220 0 0 {name=MC2 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l28 lab=VDDH}
C {lab_pin.sym} 1060 220 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 1100 250 0 1 {name=l30 lab=XPULL}
C {lab_pin.sym} 1100 220 0 1 {name=l31 lab=VDDH}
T {cut-off, open while X is high} 1140 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 220 0 0 {name=MK1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l32 lab=VDDH}
C {lab_pin.sym} 1420 220 0 0 {name=l33 lab=X}
C {lab_pin.sym} 1460 250 0 1 {name=l34 lab=XB}
C {lab_pin.sym} 1460 220 0 1 {name=l35 lab=VDDH}
T {0.3u/2u keeper: 14 uA at slow} 1500 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 220 0 0 {name=MK2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l36 lab=VDDH}
C {lab_pin.sym} 1780 220 0 0 {name=l37 lab=XB}
C {lab_pin.sym} 1820 250 0 1 {name=l38 lab=X}
C {lab_pin.sym} 1820 220 0 1 {name=l39 lab=VDDH}
T {against 0.46 mA of MN1 or MN2} 1860 265 0 0 0.2 0.2 {}
T {MC1 and MC2 take their gates from OUTB and OUT, two inverters after XB and X, so each strong pull-up} 0 320 0 0 0.2 0.2 {}
T {stays on until its node has risen and is open before the next pull-down. The pull-downs then fight only a keeper.} 0 345 0 0 0.2 0.2 {}
T {outputs} 0 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MPY l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l40 lab=VDDH}
C {lab_pin.sym} -20 480 0 0 {name=l41 lab=X}
C {lab_pin.sym} 20 510 0 1 {name=l42 lab=Y}
C {lab_pin.sym} 20 480 0 1 {name=l43 lab=VDDH}
T {3u/3u: wide nMOS, the rising edge has the longer path} 60 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 480 0 0 {name=MNY l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 1 {name=l44 lab=Y}
C {lab_pin.sym} 340 480 0 0 {name=l45 lab=X}
C {lab_pin.sym} 380 510 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 380 480 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 480 0 0 {name=MPO l=0.4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l48 lab=VDDH}
C {lab_pin.sym} 700 480 0 0 {name=l49 lab=Y}
C {lab_pin.sym} 740 510 0 1 {name=l50 lab=OUT}
C {lab_pin.sym} 740 480 0 1 {name=l51 lab=VDDH}
T {20u/10u: about 200 fF of switch gates and wire} 780 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 480 0 0 {name=MNO l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 450 0 1 {name=l52 lab=OUT}
C {lab_pin.sym} 1060 480 0 0 {name=l53 lab=Y}
C {lab_pin.sym} 1100 510 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1100 480 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MPYB l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l56 lab=VDDH}
C {lab_pin.sym} -20 700 0 0 {name=l57 lab=XB}
C {lab_pin.sym} 20 730 0 1 {name=l58 lab=YB}
C {lab_pin.sym} 20 700 0 1 {name=l59 lab=VDDH}
T {3u/3u, same load on X and XB} 60 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 700 0 0 {name=MNYB l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 670 0 1 {name=l60 lab=YB}
C {lab_pin.sym} 340 700 0 0 {name=l61 lab=XB}
C {lab_pin.sym} 380 730 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 380 700 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 700 0 0 {name=MPOB l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=l64 lab=VDDH}
C {lab_pin.sym} 700 700 0 0 {name=l65 lab=YB}
C {lab_pin.sym} 740 730 0 1 {name=l66 lab=OUTB}
C {lab_pin.sym} 740 700 0 1 {name=l67 lab=VDDH}
T {8u/4u: test short or 30 fF of wire} 780 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 700 0 0 {name=MNOB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 670 0 1 {name=l68 lab=OUTB}
C {lab_pin.sym} 1060 700 0 0 {name=l69 lab=YB}
C {lab_pin.sym} 1100 730 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1100 700 0 1 {name=l71 lab=VSS}
T {Wire loads at 0.2 fF per um of routed Metal2} 0 900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1050 0 0 {name=CWIN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1020 0 0 {name=lw0a sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 1080 0 0 {name=lw0b sig_type=std_logic lab=VSS}
T {50 um from clkgen or the macro edge} 40 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 1050 0 0 {name=CWOUT model=cparasitic C=70f spiceprefix=X}
C {lab_pin.sym} 400 1020 0 0 {name=lw1a sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 1080 0 0 {name=lw1b sig_type=std_logic lab=VSS}
T {350 um to both samplers, CMFBs and DAC phase cells} 440 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 1050 0 0 {name=CWOUTB model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 800 1020 0 0 {name=lw2a sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 800 1080 0 0 {name=lw2b sig_type=std_logic lab=VSS}
T {150 um to the input sampler's test short} 840 1095 0 0 0.15 0.15 {}
