v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VREFP}
C {iopin.sym} -300 30 0 0 {name=p1 lab=VREFN}
C {opin.sym} -300 60 0 0 {name=p2 lab=TM5}
C {opin.sym} -300 90 0 0 {name=p3 lab=TM3}
C {opin.sym} -300 120 0 0 {name=p4 lab=TM1}
C {opin.sym} -300 150 0 0 {name=p5 lab=VMID}
C {opin.sym} -300 180 0 0 {name=p6 lab=TP1}
C {opin.sym} -300 210 0 0 {name=p7 lab=TP3}
C {opin.sym} -300 240 0 0 {name=p8 lab=TP5}
C {iopin.sym} -300 270 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=43.1u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0 lab=VREFP}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=TP5}
T {43.1u: 175 mV, seven units of 25 mV} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R2 w=1u l=12.1u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l2 lab=TP5}
C {lab_pin.sym} 360 30 0 0 {name=l3 lab=TP3}
T {12.1u: 50 mV, two units} 420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R3 w=1u l=12.1u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l4 lab=TP3}
C {lab_pin.sym} 720 30 0 0 {name=l5 lab=TP1}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R4 w=1u l=5.9u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l6 lab=TP1}
C {lab_pin.sym} 1080 30 0 0 {name=l7 lab=VMID}
T {5.9u: 25 mV, one unit; lengths allow for the contacts} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R5 w=1u l=5.9u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l8 lab=VMID}
C {lab_pin.sym} 1440 30 0 0 {name=l9 lab=TM1}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R6 w=1u l=12.1u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l10 lab=TM1}
C {lab_pin.sym} 1800 30 0 0 {name=l11 lab=TM3}
C {sg13g2_pr/rppd.sym} 2160 0 0 0 {name=R7 w=1u l=12.1u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 0 {name=l12 lab=TM3}
C {lab_pin.sym} 2160 30 0 0 {name=l13 lab=TM5}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=R8 w=1u l=43.1u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l14 lab=TM5}
C {lab_pin.sym} 2520 30 0 0 {name=l15 lab=VREFN}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C1 w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l16 lab=TP5}
C {lab_pin.sym} 0 250 0 0 {name=l17 lab=VSS}
T {20 x 20 um: holds the tap against kickback} 60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 220 0 0 {name=C2 w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 190 0 0 {name=l18 lab=TP3}
C {lab_pin.sym} 360 250 0 0 {name=l19 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 220 0 0 {name=C3 w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l20 lab=TP1}
C {lab_pin.sym} 720 250 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1080 220 0 0 {name=C4 w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 190 0 0 {name=l22 lab=VMID}
C {lab_pin.sym} 1080 250 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1440 220 0 0 {name=C5 w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1440 190 0 0 {name=l24 lab=TM1}
C {lab_pin.sym} 1440 250 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 220 0 0 {name=C6 w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 190 0 0 {name=l26 lab=TM3}
C {lab_pin.sym} 1800 250 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2160 220 0 0 {name=C7 w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2160 190 0 0 {name=l28 lab=TM5}
C {lab_pin.sym} 2160 250 0 0 {name=l29 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=lw0 lab=VREFP}
C {lab_pin.sym} 0 470 0 0 {name=lw1 lab=VSS}
T {wire at 0.15 fF/um: reference bus, 200 um} 60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 440 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 360 410 0 0 {name=lw2 lab=VREFN}
C {lab_pin.sym} 360 470 0 0 {name=lw3 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 440 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 410 0 0 {name=lw4 lab=VMID}
C {lab_pin.sym} 720 470 0 0 {name=lw5 lab=VSS}
T {to the second CMFB, 130 um} 780 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 440 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1080 410 0 0 {name=lw6 lab=TP5}
C {lab_pin.sym} 1080 470 0 0 {name=lw7 lab=VSS}
T {taps to the comparator column, 60 um each} 1140 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 440 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1440 410 0 0 {name=lw8 lab=TP3}
C {lab_pin.sym} 1440 470 0 0 {name=lw9 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 440 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 410 0 0 {name=lw10 lab=TP1}
C {lab_pin.sym} 1800 470 0 0 {name=lw11 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2160 440 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2160 410 0 0 {name=lw12 lab=TM1}
C {lab_pin.sym} 2160 470 0 0 {name=lw13 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2520 440 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2520 410 0 0 {name=lw14 lab=TM3}
C {lab_pin.sym} 2520 470 0 0 {name=lw15 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2880 440 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2880 410 0 0 {name=lw16 lab=TM5}
C {lab_pin.sym} 2880 470 0 0 {name=lw17 lab=VSS}
