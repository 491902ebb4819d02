v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {DAC late phases, each raised by its level-shifted phase} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=P1}
C {ipin.sym} -400 30 0 0 {name=p1 lab=P2}
C {ipin.sym} -400 60 0 0 {name=p2 lab=P1H}
C {ipin.sym} -400 90 0 0 {name=p3 lab=P2H}
C {opin.sym} -400 120 0 0 {name=p4 lab=P1D}
C {opin.sym} -400 150 0 0 {name=p5 lab=P2D}
C {iopin.sym} -400 180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 210 0 0 {name=p7 lab=VSS}
T {phase 1} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MPB1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l5 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 380 30 0 1 {name=l6 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {holds the node high until P1H rises} 420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MNB1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l8 sig_type=std_logic lab=N1}
C {lab_pin.sym} 700 0 0 0 {name=l9 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 740 30 0 1 {name=l10 sig_type=std_logic lab=S1}
C {lab_pin.sym} 740 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {8u: trips early on the rising P1H} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MNA1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l12 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1060 0 0 0 {name=l13 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1100 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPD1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l17 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 250 0 1 {name=l18 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 20 220 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {16u/1u: fast rise into one DAC array's muxes; the small nMOS keeps the load on N1 low} 60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 220 0 0 {name=MND1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l20 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 340 220 0 0 {name=l21 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 250 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 220 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {phase 2} 0 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l25 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 470 0 1 {name=l26 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 440 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 440 0 0 {name=MPB2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 440 0 0 {name=l29 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 380 470 0 1 {name=l30 sig_type=std_logic lab=N2}
C {lab_pin.sym} 380 440 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=MNB2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l32 sig_type=std_logic lab=N2}
C {lab_pin.sym} 700 440 0 0 {name=l33 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 740 470 0 1 {name=l34 sig_type=std_logic lab=S2}
C {lab_pin.sym} 740 440 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 440 0 0 {name=MNA2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l36 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1060 440 0 0 {name=l37 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1100 470 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 440 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPD2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l41 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 690 0 1 {name=l42 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 20 660 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 660 0 0 {name=MND2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l44 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 340 660 0 0 {name=l45 sig_type=std_logic lab=N2}
C {lab_pin.sym} 380 690 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 660 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {Wire loads at 0.2 fF per um of routed Metal2} 0 900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1050 0 0 {name=CWP1D model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1020 0 0 {name=l48 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 0 1080 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1050 0 0 {name=CWP2D model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1020 0 0 {name=l50 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 400 1080 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {50 um to the array's mux row} 40 1095 0 0 0.15 0.15 {}
