v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output clamp: holds the amplifier output below VCM - 0.1 V while CLAMP is high} 40 -60 0 0 0.4 0.4 {}
C {iopin.sym} 60 0 0 1 {name=p1 lab=OUT}
C {ipin.sym} 60 30 0 0 {name=p2 lab=VCM}
C {ipin.sym} 60 60 0 0 {name=p3 lab=VBN}
C {ipin.sym} 60 90 0 0 {name=p4 lab=VBP}
C {ipin.sym} 60 120 0 0 {name=p5 lab=VBPC}
C {ipin.sym} 60 150 0 0 {name=p6 lab=CLAMP}
C {iopin.sym} 60 180 0 1 {name=p7 lab=VDD}
C {iopin.sym} 60 210 0 1 {name=p8 lab=VSS}
T {level shift of both inputs} 40 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MFA l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} 220 400 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 220 370 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 430 0 1 {name=l4 lab=sa}
T {follower on OUT, drops both inputs into the pair's range} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 400 0 0 {name=MSA l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 400 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 640 400 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 640 370 0 1 {name=l7 lab=sa}
C {lab_pin.sym} 640 430 0 1 {name=l8 lab=VSS}
T {1 uA, the fold sinks' density} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MFB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l9 lab=VCM}
C {lab_pin.sym} 1060 400 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1060 370 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1060 430 0 1 {name=l12 lab=sb0}
T {twin follower on VCM} 1100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 400 0 0 {name=ROFF w=0.5u l=200u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 370 0 1 {name=l13 lab=sb0}
C {lab_pin.sym} 1460 430 0 1 {name=l14 lab=sb}
T {about 100 kOhm: 1 uA puts the clamp level 0.1 V under VCM} 1520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MSB l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 220 600 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 220 570 0 1 {name=l17 lab=sb}
C {lab_pin.sym} 220 630 0 1 {name=l18 lab=VSS}
T {1 uA} 260 540 0 0 0.2 0.2 {}
T {comparing pair} 40 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MPT l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 220 900 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 220 870 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 220 930 0 1 {name=l22 lab=tsrc}
T {tail 2.5 uA, always on: switching it would kick VBP and so VREF} 260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 900 0 0 {name=MPTC l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 900 0 0 {name=l23 lab=VBPC}
C {lab_pin.sym} 640 900 0 1 {name=l24 lab=tsrc}
C {lab_pin.sym} 640 870 0 1 {name=l25 lab=tsrc}
C {lab_pin.sym} 640 930 0 1 {name=l26 lab=tail}
T {cascode keeps the moving tail off VBP} 680 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 900 0 0 {name=MPA l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 900 0 0 {name=l27 lab=sa}
C {lab_pin.sym} 1060 900 0 1 {name=l28 lab=tail}
C {lab_pin.sym} 1060 870 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 1060 930 0 1 {name=l30 lab=da}
T {pair, well on tail for a low VSG} 1100 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 900 0 0 {name=MPB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 900 0 0 {name=l31 lab=sb}
C {lab_pin.sym} 1480 900 0 1 {name=l32 lab=tail}
C {lab_pin.sym} 1480 870 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 1480 930 0 1 {name=l34 lab=G}
T {reference side} 1520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MNA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=l35 lab=da}
C {lab_pin.sym} 220 1100 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 220 1070 0 1 {name=l37 lab=da}
C {lab_pin.sym} 220 1130 0 1 {name=l38 lab=VSS}
T {mirror load} 260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1100 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1100 0 0 {name=l39 lab=da}
C {lab_pin.sym} 640 1100 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 640 1070 0 1 {name=l41 lab=G}
C {lab_pin.sym} 640 1130 0 1 {name=l42 lab=VSS}
T {pulls G to a few mV below the clamp level} 680 1040 0 0 0.2 0.2 {}
T {sink and compensation} 40 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MK l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1400 0 0 {name=l43 lab=G}
C {lab_pin.sym} 220 1400 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 220 1370 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 220 1430 0 1 {name=l46 lab=VSS}
T {sinks 60 uA, the most the amplifier can source, at 0.6 V of gate at ss_cold; shortest L leaks least} 260 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1400 0 0 {name=CC model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l47 lab=G}
C {lab_pin.sym} 620 1430 0 1 {name=l48 lab=OUT}
T {Miller capacitor, about 40 fF: steady clamp at every corner with 0.1 to 1 pF on OUT} 680 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MGD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1400 0 0 {name=l49 lab=clamp_b}
C {lab_pin.sym} 1060 1400 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1060 1370 0 1 {name=l51 lab=G}
C {lab_pin.sym} 1060 1430 0 1 {name=l52 lab=VSS}
T {holds MK off while CLAMP is low} 1100 1340 0 0 0.2 0.2 {}
T {enable} 40 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1700 0 0 {name=l53 lab=CLAMP}
C {lab_pin.sym} 220 1700 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 220 1670 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 220 1730 0 1 {name=l56 lab=clamp_b}
T {inverter} 260 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1700 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1700 0 0 {name=l57 lab=CLAMP}
C {lab_pin.sym} 640 1700 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 640 1670 0 1 {name=l59 lab=clamp_b}
C {lab_pin.sym} 640 1730 0 1 {name=l60 lab=VSS}
T {inverter} 680 1640 0 0 0.2 0.2 {}
T {wire loads} 40 1900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 2000 0 0 {name=PO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1970 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 200 2030 0 1 {name=l62 lab=VSS}
T {tap on the amplifier output} 260 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 2000 0 0 {name=PG model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l63 lab=G}
C {lab_pin.sym} 620 2030 0 1 {name=l64 lab=VSS}
T {sink gate} 680 1940 0 0 0.2 0.2 {}
