v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=OUTP}
C {ipin.sym} -400 40 0 0 {name=p1 lab=OUTN}
C {opin.sym} -250 80 0 0 {name=p2 lab=CMC}
C {ipin.sym} -400 120 0 0 {name=p3 lab=VCMO}
C {ipin.sym} -400 160 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 200 0 0 {name=p5 lab=P1H}
C {ipin.sym} -400 240 0 0 {name=p6 lab=P2H}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=p9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 130 0 1 {name=p10 sig_type=std_logic lab=CMC}
T {150 fF continuous path to CMC} 90 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 100 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=p11 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 520 130 0 1 {name=p12 sig_type=std_logic lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 0 340 0 0 {name=C3 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 310 0 1 {name=p13 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 0 370 0 1 {name=p14 sig_type=std_logic lab=BAP}
T {10 fF: the switched caps load each output like 1/(40 MHz x 10 fF) = 2.5 Mohm} 90 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 340 0 0 {name=M1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 1 {name=p15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 340 0 0 {name=p16 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 540 370 0 1 {name=p17 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 540 340 0 1 {name=p18 sig_type=std_logic lab=VSS}
T {0.3u/0.45u: small channel charge} 610 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 340 0 0 {name=M2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 310 0 1 {name=p19 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1020 340 0 0 {name=p20 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 1060 370 0 1 {name=p21 sig_type=std_logic lab=BAP}
C {lab_pin.sym} 1060 340 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 340 0 0 {name=M3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 310 0 1 {name=p23 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1540 340 0 0 {name=p24 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 1580 370 0 1 {name=p25 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1580 340 0 1 {name=p26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 340 0 0 {name=M4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 310 0 1 {name=p27 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2060 340 0 0 {name=p28 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 2100 370 0 1 {name=p29 sig_type=std_logic lab=BAP}
C {lab_pin.sym} 2100 340 0 1 {name=p30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 580 0 0 {name=C4 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 550 0 1 {name=p31 sig_type=std_logic lab=TAN}
C {lab_pin.sym} 0 610 0 1 {name=p32 sig_type=std_logic lab=BAN}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 580 0 0 {name=M5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 1 {name=p33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 580 0 0 {name=p34 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 540 610 0 1 {name=p35 sig_type=std_logic lab=TAN}
C {lab_pin.sym} 540 580 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 580 0 0 {name=M6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=p37 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1020 580 0 0 {name=p38 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 1060 610 0 1 {name=p39 sig_type=std_logic lab=BAN}
C {lab_pin.sym} 1060 580 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 580 0 0 {name=M7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 550 0 1 {name=p41 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1540 580 0 0 {name=p42 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 1580 610 0 1 {name=p43 sig_type=std_logic lab=TAN}
C {lab_pin.sym} 1580 580 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 580 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 550 0 1 {name=p45 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2060 580 0 0 {name=p46 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 2100 610 0 1 {name=p47 sig_type=std_logic lab=BAN}
C {lab_pin.sym} 2100 580 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 820 0 0 {name=C5 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 790 0 1 {name=p49 sig_type=std_logic lab=TBP}
C {lab_pin.sym} 0 850 0 1 {name=p50 sig_type=std_logic lab=BBP}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 820 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 790 0 1 {name=p51 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 820 0 0 {name=p52 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 540 850 0 1 {name=p53 sig_type=std_logic lab=TBP}
C {lab_pin.sym} 540 820 0 1 {name=p54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 820 0 0 {name=M10 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 790 0 1 {name=p55 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1020 820 0 0 {name=p56 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 1060 850 0 1 {name=p57 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 1060 820 0 1 {name=p58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 820 0 0 {name=M11 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 790 0 1 {name=p59 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1540 820 0 0 {name=p60 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 1580 850 0 1 {name=p61 sig_type=std_logic lab=TBP}
C {lab_pin.sym} 1580 820 0 1 {name=p62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 820 0 0 {name=M12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 790 0 1 {name=p63 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2060 820 0 0 {name=p64 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 2100 850 0 1 {name=p65 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 2100 820 0 1 {name=p66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1060 0 0 {name=C6 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1030 0 1 {name=p67 sig_type=std_logic lab=TBN}
C {lab_pin.sym} 0 1090 0 1 {name=p68 sig_type=std_logic lab=BBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1060 0 0 {name=M13 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 1 {name=p69 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 1060 0 0 {name=p70 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 540 1090 0 1 {name=p71 sig_type=std_logic lab=TBN}
C {lab_pin.sym} 540 1060 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1060 0 0 {name=M14 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=p73 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1020 1060 0 0 {name=p74 sig_type=std_logic lab=P2H}
C {lab_pin.sym} 1060 1090 0 1 {name=p75 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 1060 1060 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1060 0 0 {name=M15 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1030 0 1 {name=p77 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1540 1060 0 0 {name=p78 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 1580 1090 0 1 {name=p79 sig_type=std_logic lab=TBN}
C {lab_pin.sym} 1580 1060 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1060 0 0 {name=M16 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1030 0 1 {name=p81 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2060 1060 0 0 {name=p82 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 2100 1090 0 1 {name=p83 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 2100 1060 0 1 {name=p84 sig_type=std_logic lab=VSS}
T {Wire loads at 0.2 fF per um of routed Metal2} 0 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1450 0 0 {name=CWOUTP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1420 0 0 {name=lw0a sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 1480 0 0 {name=lw0b sig_type=std_logic lab=VSS}
T {25 um stubs from the OTA} 40 1495 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 1450 0 0 {name=CWOUTN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1420 0 0 {name=lw1a sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 1480 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1450 0 0 {name=CWCMC model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1420 0 0 {name=lw2a sig_type=std_logic lab=CMC}
C {lab_pin.sym} 800 1480 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1450 0 0 {name=CWVCMO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1420 0 0 {name=lw3a sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1200 1480 0 0 {name=lw3b sig_type=std_logic lab=VSS}
T {stub off the bias line, whose run is in the bias cell} 1240 1495 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1450 0 0 {name=CWVBN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1420 0 0 {name=lw4a sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1600 1480 0 0 {name=lw4b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1450 0 0 {name=CWP1H model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 1420 0 0 {name=lw5a sig_type=std_logic lab=P1H}
C {lab_pin.sym} 2000 1480 0 0 {name=lw5b sig_type=std_logic lab=VSS}
T {50 um from the hv phase bus} 2040 1495 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1450 0 0 {name=CWP2H model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1420 0 0 {name=lw6a sig_type=std_logic lab=P2H}
C {lab_pin.sym} 2400 1480 0 0 {name=lw6b sig_type=std_logic lab=VSS}
