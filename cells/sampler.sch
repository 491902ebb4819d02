v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {First integrator input switches} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 30 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 60 0 0 {name=p3 lab=VCMI}
C {iopin.sym} -400 90 0 0 {name=p4 lab=IA}
C {iopin.sym} -400 120 0 0 {name=p5 lab=IB}
C {ipin.sym} -400 150 0 0 {name=p6 lab=P1H}
C {ipin.sym} -400 180 0 0 {name=p7 lab=P2H}
C {ipin.sym} -400 210 0 0 {name=p8 lab=TSH}
C {ipin.sym} -400 240 0 0 {name=p9 lab=TSHB}
C {iopin.sym} -400 270 0 0 {name=p10 lab=VSS}
T {Normal mode} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MINP l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=TSHB}
C {lab_pin.sym} 20 30 0 0 {name=l13 sig_type=std_logic lab=AP}
C {lab_pin.sym} 20 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {20u/0.45u ng=2: 90 to 180 ohm at 0.9 V (ss, -40 to 125 C); static, so width costs only junction on AP} 45 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MINN l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 380 0 0 0 {name=l16 sig_type=std_logic lab=TSHB}
C {lab_pin.sym} 420 30 0 0 {name=l17 sig_type=std_logic lab=AN}
C {lab_pin.sym} 420 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {Test-mode short} 0 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MCMP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l19 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} -20 250 0 0 {name=l20 sig_type=std_logic lab=TSH}
C {lab_pin.sym} 20 280 0 0 {name=l21 sig_type=std_logic lab=AP}
C {lab_pin.sym} 20 250 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {4u/0.45u: used in test mode only, where the caps see no step} 45 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=MCMN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l23 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 380 250 0 0 {name=l24 sig_type=std_logic lab=TSH}
C {lab_pin.sym} 420 280 0 0 {name=l25 sig_type=std_logic lab=AN}
C {lab_pin.sym} 420 250 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {Plate a of caps A and B} 900 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MAP l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l27 sig_type=std_logic lab=AP}
C {lab_pin.sym} 880 0 0 0 {name=l28 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 920 30 0 0 {name=l29 sig_type=std_logic lab=IA}
C {lab_pin.sym} 920 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {6u/0.45u ng=2: 310 to 610 ohm at 0.9 V (ss, -40 to 125 C) with 1 kohm and 450 fF; it opens with both plates floating, so no wider} 945 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MAN l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l31 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1280 0 0 0 {name=l32 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 1320 30 0 0 {name=l33 sig_type=std_logic lab=IA}
C {lab_pin.sym} 1320 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=MBN l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l35 sig_type=std_logic lab=AN}
C {lab_pin.sym} 880 250 0 0 {name=l36 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 920 280 0 0 {name=l37 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 250 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 250 0 0 {name=MBP l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 0 {name=l39 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1280 250 0 0 {name=l40 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 1320 280 0 0 {name=l41 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1320 250 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {Wire loads} 0 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 550 0 0 {name=CWAP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 520 0 0 {name=l43 sig_type=std_logic lab=AP}
C {lab_pin.sym} 0 580 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 550 0 0 {name=CWAN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 520 0 0 {name=l45 sig_type=std_logic lab=AN}
C {lab_pin.sym} 200 580 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 550 0 0 {name=CWIA model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 520 0 0 {name=l47 sig_type=std_logic lab=IA}
C {lab_pin.sym} 400 580 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 550 0 0 {name=CWIB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 520 0 0 {name=l49 sig_type=std_logic lab=IB}
C {lab_pin.sym} 600 580 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {Kick absorbers} 900 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 550 0 0 {name=CKA model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 520 0 0 {name=l51 sig_type=std_logic lab=IA}
C {lab_pin.sym} 900 580 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {5.7 x 5.7 um, 50 fF: takes the channel charge of an opening plate-a switch, so plate b stays above ground} 920 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 550 0 0 {name=CKB model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 520 0 0 {name=l53 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1300 580 0 0 {name=l54 sig_type=std_logic lab=VSS}
