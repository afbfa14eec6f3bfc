v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core to VDDH level shifter, non-inverting} 40 -560 0 0 0.4 0.4 {}
C {ipin.sym} 60 -480 0 0 {name=p1 lab=A}
C {opin.sym} 60 -450 0 0 {name=p2 lab=Y}
C {iopin.sym} 60 -420 0 1 {name=p3 lab=VDD}
C {iopin.sym} 60 -390 0 1 {name=p4 lab=VDDH}
C {iopin.sym} 60 -360 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -300 0 0 {name=l1 lab=A}
C {lab_pin.sym} 260 -300 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 260 -330 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 260 -270 0 1 {name=l4 lab=AB}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -180 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l5 lab=A}
C {lab_pin.sym} 260 -180 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 260 -210 0 1 {name=l7 lab=AB}
C {lab_pin.sym} 260 -150 0 1 {name=l8 lab=VSS}
T {input inverter on VDD; AB drives the second pull-down} 160 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -180 0 0 {name=M3 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -180 0 0 {name=l9 lab=A}
C {lab_pin.sym} 480 -180 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 480 -210 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 480 -150 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -180 0 0 {name=M4 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l13 lab=AB}
C {lab_pin.sym} 660 -180 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 660 -210 0 1 {name=l15 lab=N2}
C {lab_pin.sym} 660 -150 0 1 {name=l16 lab=VSS}
T {6u/0.45u pull-downs win against the 0.3u/1u pull-ups at ss -40 C, VDD 1.08 V, VDDH 3.6 V; still flips at VDD 0.85 V} 400 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -320 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -320 0 0 {name=l17 lab=N2}
C {lab_pin.sym} 480 -320 0 1 {name=l18 lab=VDDH}
C {lab_pin.sym} 480 -350 0 1 {name=l19 lab=VDDH}
C {lab_pin.sym} 480 -290 0 1 {name=l20 lab=N1}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -320 0 0 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -320 0 0 {name=l21 lab=N1}
C {lab_pin.sym} 660 -320 0 1 {name=l22 lab=VDDH}
C {lab_pin.sym} 660 -350 0 1 {name=l23 lab=VDDH}
C {lab_pin.sym} 660 -290 0 1 {name=l24 lab=N2}
T {long narrow pull-ups keep the contention current small} 400 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -320 0 0 {name=M7 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -320 0 0 {name=l25 lab=N1}
C {lab_pin.sym} 860 -320 0 1 {name=l26 lab=VDDH}
C {lab_pin.sym} 860 -350 0 1 {name=l27 lab=VDDH}
C {lab_pin.sym} 860 -290 0 1 {name=l28 lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -180 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 860 -180 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 860 -210 0 1 {name=l31 lab=Y}
C {lab_pin.sym} 860 -150 0 1 {name=l32 lab=VSS}
T {driver threshold set low so the slow rise of N1 and its fast fall give equal delays} 780 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 560 -40 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 560 -70 0 1 {name=l33 lab=N1}
C {lab_pin.sym} 560 -10 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 -40 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 660 -70 0 1 {name=l35 lab=N2}
C {lab_pin.sym} 660 -10 0 1 {name=l36 lab=VSS}
T {estimated wire load of the latch nodes} 520 20 0 0 0.25 0.25 {}
