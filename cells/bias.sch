v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Threshold-referenced bias, VCMX and VCMO} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {opin.sym} -250 80 0 0 {name=p2 lab=VBP}
C {opin.sym} -250 120 0 0 {name=p3 lab=VBPC}
C {opin.sym} -250 160 0 0 {name=p4 lab=VBNC}
C {opin.sym} -250 200 0 0 {name=p5 lab=VBN}
C {opin.sym} -250 240 0 0 {name=p6 lab=VCMX}
C {opin.sym} -250 280 0 0 {name=p7 lab=VCMO}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=p9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 130 0 1 {name=p10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 100 0 1 {name=p11 sig_type=std_logic lab=VDD}
T {unit finger, 10u/0.5u like the OTA pMOS sources} 90 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=M2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=p12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 100 0 0 {name=p13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 130 0 1 {name=p14 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 540 100 0 1 {name=p15 sig_type=std_logic lab=VDD}
T {one unit biases M3} 610 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 340 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 1 {name=p16 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 500 340 0 0 {name=p17 sig_type=std_logic lab=VTR}
C {lab_pin.sym} 540 370 0 1 {name=p18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 340 0 1 {name=p19 sig_type=std_logic lab=VSS}
T {holds VTR at its own Vgs} 610 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M4 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=p20 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 340 0 0 {name=p21 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 20 370 0 1 {name=p22 sig_type=std_logic lab=VTR}
C {lab_pin.sym} 20 340 0 1 {name=p23 sig_type=std_logic lab=VSS}
T {passes VTR/R1 into M1} 90 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 550 0 1 {name=p24 sig_type=std_logic lab=VTR}
C {lab_pin.sym} 0 610 0 1 {name=p25 sig_type=std_logic lab=VSS}
T {0.5u x 50u rppd: about 11 uA, more at ss and in the cold} 90 560 0 0 0.2 0.2 {}
T {No start-up branch: R2 and R3 always draw current through M1, and M2 passes it on to M3, which starts the loop.} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 580 0 0 {name=R2 w=0.5e-6 l=68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 550 0 1 {name=p26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1040 610 0 1 {name=p27 sig_type=std_logic lab=VBPC}
T {VBPC = 0.83 VBP} 1130 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 580 0 0 {name=R3 w=0.5e-6 l=332e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 550 0 1 {name=p28 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1560 610 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 100 0 0 {name=M5 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 70 0 1 {name=p30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 100 0 0 {name=p31 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3660 130 0 1 {name=p32 sig_type=std_logic lab=ND}
C {lab_pin.sym} 3660 100 0 1 {name=p33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 820 0 0 {name=M6 l=1.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 790 0 1 {name=p34 sig_type=std_logic lab=ND}
C {lab_pin.sym} 500 820 0 0 {name=p35 sig_type=std_logic lab=ND}
C {lab_pin.sym} 540 850 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 820 0 1 {name=p37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3120 340 0 0 {name=R4 w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 310 0 1 {name=p38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 370 0 1 {name=p39 sig_type=std_logic lab=VBNC}
T {VBNC = ND + 0.25 (VDD - ND)} 3210 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3640 580 0 0 {name=R5 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 550 0 1 {name=p40 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 3640 610 0 1 {name=p41 sig_type=std_logic lab=ND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=M7 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=p42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 100 0 0 {name=p43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 130 0 1 {name=p44 sig_type=std_logic lab=RT}
C {lab_pin.sym} 2620 100 0 1 {name=p45 sig_type=std_logic lab=VDD}
T {one fifth of an OTA half: VBN is the CMC level that balances it} 2690 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 340 0 0 {name=M8 l=0.3u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 310 0 1 {name=p46 sig_type=std_logic lab=RT}
C {lab_pin.sym} 2580 340 0 0 {name=p47 sig_type=std_logic lab=VCMX}
C {lab_pin.sym} 2620 370 0 1 {name=p48 sig_type=std_logic lab=RB}
C {lab_pin.sym} 2620 340 0 1 {name=p49 sig_type=std_logic lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 100 0 0 {name=M9 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 70 0 1 {name=p50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 100 0 0 {name=p51 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 130 0 1 {name=p52 sig_type=std_logic lab=RA}
C {lab_pin.sym} 2100 100 0 1 {name=p53 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 340 0 0 {name=M10 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 310 0 1 {name=p54 sig_type=std_logic lab=RA}
C {lab_pin.sym} 2060 340 0 0 {name=p55 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2100 370 0 1 {name=p56 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2100 340 0 1 {name=p57 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 580 0 0 {name=M11 l=1.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 550 0 1 {name=p58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2060 580 0 0 {name=p59 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2100 610 0 1 {name=p60 sig_type=std_logic lab=RB}
C {lab_pin.sym} 2100 580 0 1 {name=p61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 580 0 0 {name=M12 l=3u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 550 0 1 {name=p62 sig_type=std_logic lab=RB}
C {lab_pin.sym} 2580 580 0 0 {name=p63 sig_type=std_logic lab=VBNR}
C {lab_pin.sym} 2620 610 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 580 0 1 {name=p65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 580 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 550 0 1 {name=p66 sig_type=std_logic lab=RB}
C {lab_pin.sym} 3100 580 0 0 {name=p67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3140 610 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 580 0 1 {name=p69 sig_type=std_logic lab=VSS}
T {one of the five CMC fingers of a side} 3210 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 100 0 0 {name=M14 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 70 0 1 {name=p70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3100 100 0 0 {name=p71 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3140 130 0 1 {name=p72 sig_type=std_logic lab=VBNR}
C {lab_pin.sym} 3140 100 0 1 {name=p73 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=M15 l=3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=p74 sig_type=std_logic lab=VBNR}
C {lab_pin.sym} -20 820 0 0 {name=p75 sig_type=std_logic lab=VBNR}
C {lab_pin.sym} 20 850 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 820 0 1 {name=p77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3640 340 0 0 {name=R6 w=0.5e-6 l=92e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 310 0 1 {name=p78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3640 370 0 1 {name=p79 sig_type=std_logic lab=VCMO}
T {92:58:50 gives VCMO = 0.54 VDD, VCMX = 0.25 VDD} 3730 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 820 0 0 {name=R7 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 790 0 1 {name=p80 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1040 850 0 1 {name=p81 sig_type=std_logic lab=VCMX}
C {sg13g2_pr/rppd.sym} 1560 820 0 0 {name=R8 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 790 0 1 {name=p82 sig_type=std_logic lab=VCMX}
C {lab_pin.sym} 1560 850 0 1 {name=p83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2080 820 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 790 0 1 {name=p84 sig_type=std_logic lab=VCMX}
C {lab_pin.sym} 2080 850 0 1 {name=p85 sig_type=std_logic lab=VSS}
T {3.75 pF decoupling for the switched-capacitor load} 2170 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 820 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 790 0 1 {name=p86 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 2600 850 0 1 {name=p87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3120 820 0 0 {name=C3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 790 0 1 {name=p88 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3120 850 0 1 {name=p89 sig_type=std_logic lab=VSS}
T {2 pF, VBN is sampled by every CMFB} 3210 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1060 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 1030 0 1 {name=p90 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 0 1090 0 1 {name=p91 sig_type=std_logic lab=VSS}
T {bias line wiring} 90 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1060 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 520 1030 0 1 {name=p92 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 1090 0 1 {name=p93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 1060 0 0 {name=C6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1040 1030 0 1 {name=p94 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1040 1090 0 1 {name=p95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 1060 0 0 {name=C7 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1560 1030 0 1 {name=p96 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1560 1090 0 1 {name=p97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 1060 0 0 {name=C8 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2080 1030 0 1 {name=p98 sig_type=std_logic lab=VCMX}
C {lab_pin.sym} 2080 1090 0 1 {name=p99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 1060 0 0 {name=C9 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2600 1030 0 1 {name=p100 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 2600 1090 0 1 {name=p101 sig_type=std_logic lab=VSS}
