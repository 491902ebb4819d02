v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA of integrator 1, pMOS input, sized for offset} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p1 lab=INN}
C {opin.sym} -250 80 0 0 {name=p2 lab=OUTP}
C {opin.sym} -250 120 0 0 {name=p3 lab=OUTN}
C {ipin.sym} -400 160 0 0 {name=p4 lab=CMC}
C {ipin.sym} -400 200 0 0 {name=p5 lab=VBP}
C {ipin.sym} -400 240 0 0 {name=p6 lab=VBPC}
C {ipin.sym} -400 280 0 0 {name=p7 lab=VBNC}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 100 0 0 {name=M1 l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=p10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 100 0 0 {name=p11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 130 0 1 {name=p12 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1060 100 0 1 {name=p13 sig_type=std_logic lab=VDD}
T {20 x 10u/0.5u: tail, 20 units of the bias finger} 1130 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 340 0 0 {name=M2 l=0.3u w=250u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 1 {name=p14 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 340 0 0 {name=p15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 540 370 0 1 {name=p16 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 540 340 0 1 {name=p17 sig_type=std_logic lab=TAIL}
T {25 x 10u/0.3u: wider than OTA2's for offset, gm above 1.4 mS at ss 125 C} 610 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 340 0 0 {name=M3 l=0.3u w=250u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 310 0 1 {name=p18 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 340 0 0 {name=p19 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1060 370 0 1 {name=p20 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 1060 340 0 1 {name=p21 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 820 0 0 {name=M4 l=3u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 790 0 1 {name=p22 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 500 820 0 0 {name=p23 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 540 850 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 820 0 1 {name=p25 sig_type=std_logic lab=VSS}
T {20 x 10u/3u: fixed sink, 10 units, long for output resistance} 610 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 820 0 0 {name=M5 l=3u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 790 0 1 {name=p26 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 2060 820 0 0 {name=p27 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 2100 850 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 820 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 820 0 0 {name=M6 l=2u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 790 0 1 {name=p30 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 1020 820 0 0 {name=p31 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1060 850 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 820 0 1 {name=p33 sig_type=std_logic lab=VSS}
T {5 x 3u/2u: CMFB share of the sink, 5 units, three times OTA2's gate area for offset, and 3u wide so that CMC stays within 13 mV of VBN} 1130 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 820 0 0 {name=M7 l=2u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 790 0 1 {name=p34 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 1540 820 0 0 {name=p35 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1580 850 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 820 0 1 {name=p37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=M8 l=1.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=p38 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 580 0 0 {name=p39 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 610 0 1 {name=p40 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 20 580 0 1 {name=p41 sig_type=std_logic lab=VSS}
T {10 x 10u/1.5u: cascode} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 580 0 0 {name=M9 l=1.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 550 0 1 {name=p42 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1540 580 0 0 {name=p43 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1580 610 0 1 {name=p44 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 1580 580 0 1 {name=p45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=M10 l=0.5u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=p46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 100 0 0 {name=p47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 130 0 1 {name=p48 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 540 100 0 1 {name=p49 sig_type=std_logic lab=VDD}
T {5 x 10u/0.5u: 5 units per branch} 610 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 100 0 0 {name=M11 l=0.5u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 70 0 1 {name=p50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 100 0 0 {name=p51 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 130 0 1 {name=p52 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1580 100 0 1 {name=p53 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=M12 l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=p54 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} -20 340 0 0 {name=p55 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 370 0 1 {name=p56 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 340 0 1 {name=p57 sig_type=std_logic lab=VDD}
T {20 x 10u/0.5u: wide, low saturation voltage when hot} 90 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 340 0 0 {name=M13 l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 310 0 1 {name=p58 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1540 340 0 0 {name=p59 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1580 370 0 1 {name=p60 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1580 340 0 1 {name=p61 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M14 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=p63 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 130 0 1 {name=p64 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 20 100 0 1 {name=p65 sig_type=std_logic lab=VDD}
T {one unit into two sink fingers sets VBNF} 90 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=M15 l=3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=p66 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} -20 820 0 0 {name=p67 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 20 850 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 820 0 1 {name=p69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 580 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=p70 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 520 610 0 1 {name=p71 sig_type=std_logic lab=VSS}
T {output wiring} 610 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 580 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 550 0 1 {name=p72 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1040 610 0 1 {name=p73 sig_type=std_logic lab=VSS}
