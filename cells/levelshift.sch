v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IN}
C {opin.sym} -300 30 0 0 {name=p1 lab=OUT}
C {opin.sym} -300 60 0 0 {name=p2 lab=OUTB}
C {iopin.sym} -300 90 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -300 150 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=INB}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l4 lab=INB}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 380 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MN1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l8 lab=XB}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l11 lab=VSS}
T {8u/0.45u: pulls down against the pMOS from 1.08 V} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MN2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l12 lab=X}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=INB}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MP1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l16 lab=VDDH}
C {lab_pin.sym} 1420 0 0 0 {name=l17 lab=X}
C {lab_pin.sym} 1460 30 0 1 {name=l18 lab=XB}
C {lab_pin.sym} 1460 0 0 1 {name=l19 lab=VDDH}
T {0.6u/0.4u: weak} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP2 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l20 lab=VDDH}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=XB}
C {lab_pin.sym} 1820 30 0 1 {name=l22 lab=X}
C {lab_pin.sym} 1820 0 0 1 {name=l23 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MPO l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l24 lab=VDDH}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=XB}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=VDDH}
T {drive 100 fF} 60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=MNO l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l28 lab=OUT}
C {lab_pin.sym} 340 220 0 0 {name=l29 lab=XB}
C {lab_pin.sym} 380 250 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 380 220 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 220 0 0 {name=MPOB l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l32 lab=VDDH}
C {lab_pin.sym} 700 220 0 0 {name=l33 lab=X}
C {lab_pin.sym} 740 250 0 1 {name=l34 lab=OUTB}
C {lab_pin.sym} 740 220 0 1 {name=l35 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=MNOB l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l36 lab=OUTB}
C {lab_pin.sym} 1060 220 0 0 {name=l37 lab=X}
C {lab_pin.sym} 1100 250 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1100 220 0 1 {name=l39 lab=VSS}
T {Wire loads at 0.2 fF per um of routed Metal2} 0 450 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CWIN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=lw0a sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 630 0 0 {name=lw0b sig_type=std_logic lab=VSS}
T {50 um from clkgen or the macro edge} 40 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=CWOUT model=cparasitic C=70f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=lw1a sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 630 0 0 {name=lw1b sig_type=std_logic lab=VSS}
T {350 um to both samplers, CMFBs and DAC phase cells} 440 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CWOUTB model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=lw2a sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 800 630 0 0 {name=lw2b sig_type=std_logic lab=VSS}
T {150 um to the input sampler's test short} 840 645 0 0 0.15 0.15 {}
