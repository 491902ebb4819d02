v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Integrator reset for the incremental test-mode reading} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=RST}
C {ipin.sym} -300 30 0 0 {name=p1 lab=RSTH}
C {iopin.sym} -300 60 0 0 {name=p2 lab=OUTP}
C {iopin.sym} -300 90 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=SUMP}
C {iopin.sym} -300 150 0 0 {name=p5 lab=SUMN}
C {iopin.sym} -300 180 0 0 {name=p6 lab=VSS}
T {Outputs, near mid-supply} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MOUT l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=RSTH}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {2u/0.45u: about 1 kohm at 2.6 V of drive; empties 2.7 pF of Cint1 in a few ns, and adds about 2 fF to each output} 45 45 0 0 0.15 0.15 {}
T {Summing nodes, at VCMX} 400 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MSUM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l4 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=RST}
C {lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 420 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {1u/0.13u: 0.3 V source, so lv with VDD drive; off in normal mode, where it sees only the summing nodes' mV} 445 45 0 0 0.15 0.15 {}
T {Wire loads} 0 230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 350 0 0 {name=CWRST model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l8 sig_type=std_logic lab=RST}
C {lab_pin.sym} 0 380 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 350 0 0 {name=CWRSTH model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 320 0 0 {name=l10 sig_type=std_logic lab=RSTH}
C {lab_pin.sym} 200 380 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {half of a 100 um run from the shifter to both integrators} 0 400 0 0 0.15 0.15 {}
