v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_clamp: overflow clamp on the amplifier output} 40 -60 0 0 0.4 0.4 {}
C {iopin.sym} 60 0 0 1 {name=p1 lab=OUT}
C {ipin.sym} 60 30 0 0 {name=p2 lab=VCM}
C {ipin.sym} 60 60 0 0 {name=p3 lab=VBN}
C {ipin.sym} 60 90 0 0 {name=p4 lab=CLAMP}
C {iopin.sym} 60 120 0 1 {name=p5 lab=VDD}
C {iopin.sym} 60 150 0 1 {name=p6 lab=VSS}
T {local bias} 40 200 0 0 0.3 0.3 {}
T {The clamp biases itself from one static copy of VBN. Its tail and follower sinks move with OUT; on the} 40 230 0 0 0.2 0.2 {}
T {shared VBP, VBPC or VBN they would kick VREF and shift the reset samples by about 2 mV at gain 64.} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=MSD l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 340 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} 220 340 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 220 310 0 1 {name=l3 lab=vbl}
C {lab_pin.sym} 220 370 0 1 {name=l4 lab=VSS}
T {1 uA, the fold sinks' density} 260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 340 0 0 {name=MPD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 340 0 0 {name=l5 lab=vbl}
C {lab_pin.sym} 640 340 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 640 310 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 640 370 0 1 {name=l8 lab=vbl}
T {local pMOS bias} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 340 0 0 {name=MPS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 340 0 0 {name=l9 lab=vbl}
C {lab_pin.sym} 1060 340 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 1060 310 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1060 370 0 1 {name=l12 lab=vbs}
T {1 uA into the nMOS bias} 1100 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 340 0 0 {name=MND l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 340 0 0 {name=l13 lab=vbs}
C {lab_pin.sym} 1480 340 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1480 310 0 1 {name=l15 lab=vbs}
C {lab_pin.sym} 1480 370 0 1 {name=l16 lab=VSS}
T {local nMOS bias} 1520 280 0 0 0.2 0.2 {}
T {level shift of both inputs} 40 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MFA l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 220 600 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 220 570 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 220 630 0 1 {name=l20 lab=sa}
T {follower on OUT, drops it into the pair's range at 1.08 V} 260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 600 0 0 {name=MSA l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 600 0 0 {name=l21 lab=vbs}
C {lab_pin.sym} 640 600 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 640 570 0 1 {name=l23 lab=sa}
C {lab_pin.sym} 640 630 0 1 {name=l24 lab=VSS}
T {1.2 uA} 680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MFB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l25 lab=VCM}
C {lab_pin.sym} 1060 600 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1060 570 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1060 630 0 1 {name=l28 lab=sb0}
T {twin follower on VCM} 1100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 600 0 0 {name=ROFF w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 570 0 1 {name=l29 lab=sb0}
C {lab_pin.sym} 1460 630 0 1 {name=l30 lab=sb}
T {about 15 kOhm: the clamp level sits 35 mV under VCM, 0.26 to 0.30 V over VOREF; any nearer and the sink's leakage at ff_hot moves the reset samples of a normal pixel} 1520 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MSB l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l31 lab=vbs}
C {lab_pin.sym} 220 800 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 220 770 0 1 {name=l33 lab=sb}
C {lab_pin.sym} 220 830 0 1 {name=l34 lab=VSS}
T {1.2 uA} 260 740 0 0 0.2 0.2 {}
T {comparing pair} 40 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MPT l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=l35 lab=vbl}
C {lab_pin.sym} 220 1100 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 220 1070 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 220 1130 0 1 {name=l38 lab=tail}
T {tail 3 uA, always on, so that CLAMP switches no bias} 260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1100 0 0 {name=MPA l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1100 0 0 {name=l39 lab=sa}
C {lab_pin.sym} 640 1100 0 1 {name=l40 lab=tail}
C {lab_pin.sym} 640 1070 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 640 1130 0 1 {name=l42 lab=da}
T {pair, well on tail for a low VSG} 680 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=MPB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1100 0 0 {name=l43 lab=sb}
C {lab_pin.sym} 1060 1100 0 1 {name=l44 lab=tail}
C {lab_pin.sym} 1060 1070 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 1060 1130 0 1 {name=l46 lab=G}
T {reference side} 1100 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1100 0 0 {name=MNA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 1100 0 0 {name=l47 lab=da}
C {lab_pin.sym} 1480 1100 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1480 1070 0 1 {name=l49 lab=da}
C {lab_pin.sym} 1480 1130 0 1 {name=l50 lab=VSS}
T {mirror load} 1520 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1300 0 0 {name=l51 lab=da}
C {lab_pin.sym} 220 1300 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 220 1270 0 1 {name=l53 lab=G}
C {lab_pin.sym} 220 1330 0 1 {name=l54 lab=VSS}
T {holds G within a few mV of VSS below the clamp level} 260 1240 0 0 0.2 0.2 {}
T {sink and compensation} 40 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MK l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1600 0 0 {name=l55 lab=G}
C {lab_pin.sym} 220 1600 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 220 1570 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 220 1630 0 1 {name=l58 lab=VSS}
T {sinks 60 uA, the most the amplifier can source, at 0.65 V of gate at ss_cold; leaks about 20 nA at ff_hot, and a longer L leaks more} 260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1600 0 0 {name=CC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l59 lab=gz}
C {lab_pin.sym} 620 1630 0 1 {name=l60 lab=oc}
T {Miller capacitor, about 150 fF: with 1.3 pF on OUT the sink's 3 uA output pole sits near 9 MHz, so the loop must cross over near 10 MHz; 25 fF crossed at 16 to 71 MHz with 11 to 19 deg} 680 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 1600 0 0 {name=RZ w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 1570 0 1 {name=l77 lab=G}
C {lab_pin.sym} 1460 1630 0 1 {name=l78 lab=gz}
T {nulling resistor, about 60 kOhm: moves the Miller zero into the left half plane near the heavy-load output pole; without it 150 fF left 30 deg at 1.3 pF (ff_cold), and 120 kOhm lifted the light-load crossover to 76 MHz with 42 deg} 1520 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MGD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1600 0 0 {name=l61 lab=clamp_b}
C {lab_pin.sym} 1060 1600 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1060 1570 0 1 {name=l63 lab=G}
C {lab_pin.sym} 1060 1630 0 1 {name=l64 lab=VSS}
T {holds MK off while CLAMP is low} 1100 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1800 0 0 {name=l79 lab=CLAMP}
C {lab_pin.sym} 220 1800 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 220 1770 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 220 1830 0 1 {name=l82 lab=oc}
T {Miller switch, nMOS side: opens with CLAMP low, so that the 150 fF network does not load OUT in the amplify phase} 260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1800 0 0 {name=l83 lab=clamp_b}
C {lab_pin.sym} 1060 1800 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1060 1770 0 1 {name=l85 lab=OUT}
C {lab_pin.sym} 1060 1830 0 1 {name=l86 lab=oc}
T {pMOS side, for OUT near the clamp level; a few kOhm in series with RZ} 1100 1740 0 0 0.2 0.2 {}
T {enable} 40 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2100 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2100 0 0 {name=l65 lab=CLAMP}
C {lab_pin.sym} 220 2100 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 220 2070 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 220 2130 0 1 {name=l68 lab=clamp_b}
T {inverter} 260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2100 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2100 0 0 {name=l69 lab=CLAMP}
C {lab_pin.sym} 640 2100 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 640 2070 0 1 {name=l71 lab=clamp_b}
C {lab_pin.sym} 640 2130 0 1 {name=l72 lab=VSS}
T {inverter} 680 2040 0 0 0.2 0.2 {}
T {wire loads} 40 2300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 2400 0 0 {name=PO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 2370 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} 200 2430 0 1 {name=l74 lab=VSS}
T {tap on the amplifier output} 260 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 2400 0 0 {name=PG model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l75 lab=G}
C {lab_pin.sym} 620 2430 0 1 {name=l76 lab=VSS}
T {sink gate} 680 2340 0 0 0.2 0.2 {}
