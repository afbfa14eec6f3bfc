v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias tree: cascode mirrors from IREF, VREF VOREF VCM} 40 -60 0 0 0.4 0.4 {}
C {ipin.sym} 60 0 0 0 {name=p1 lab=IREF}
C {iopin.sym} 60 30 0 1 {name=p2 lab=VDD}
C {iopin.sym} 60 60 0 1 {name=p3 lab=VDDH}
C {iopin.sym} 60 90 0 1 {name=p4 lab=VSS}
C {opin.sym} 60 120 0 1 {name=p5 lab=VBN}
C {opin.sym} 60 150 0 1 {name=p6 lab=VBNC}
C {opin.sym} 60 180 0 1 {name=p7 lab=VBP}
C {opin.sym} 60 210 0 1 {name=p8 lab=VBPC}
C {opin.sym} 60 240 0 1 {name=p9 lab=VBP_COL}
C {opin.sym} 60 270 0 1 {name=p10 lab=VBPC_COL}
C {opin.sym} 60 300 0 1 {name=p11 lab=VBP_BUF}
C {opin.sym} 60 330 0 1 {name=p12 lab=VBPC_BUF}
C {opin.sym} 60 360 0 1 {name=p13 lab=VREF}
C {opin.sym} 60 390 0 1 {name=p14 lab=VOREF}
C {opin.sym} 60 420 0 1 {name=p15 lab=VCM}
T {nMOS reference leg, IREF in} 40 570 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 650 0 0 {name=RN w=0.5u l=28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 620 0 1 {name=l1 lab=VBNC}
C {lab_pin.sym} 200 680 0 1 {name=l2 lab=VBN}
T {14 kOhm: VBNC - VBN sets 0.15 V across the fold sinks} 260 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 650 0 0 {name=MNC l=0.5u w=6.67u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 650 0 0 {name=l3 lab=VBNC}
C {lab_pin.sym} 640 650 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 640 620 0 1 {name=l5 lab=VBN}
C {lab_pin.sym} 640 680 0 1 {name=l6 lab=n1}
T {cascode at the density of MC1 in col_amp} 680 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 650 0 0 {name=MN l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 650 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 1060 650 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 1060 620 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 1060 680 0 1 {name=l10 lab=VSS}
T {10 uA at the density of the fold sinks} 1100 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 650 0 0 {name=RI w=0.5u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 620 0 1 {name=l11 lab=IREF}
C {lab_pin.sym} 1460 680 0 1 {name=l12 lab=VBNC}
T {joins the IREF pin to the VBNC node, 0.4 kOhm} 1520 590 0 0 0.2 0.2 {}
T {pMOS reference leg, 5 uA} 40 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 990 0 0 {name=MS1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 990 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 220 990 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 220 960 0 1 {name=l15 lab=n2}
C {lab_pin.sym} 220 1020 0 1 {name=l16 lab=VSS}
T {5 uA sink} 260 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 990 0 0 {name=MS1C l=0.5u w=3.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 990 0 0 {name=l17 lab=VBNC}
C {lab_pin.sym} 640 990 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 640 960 0 1 {name=l19 lab=VBPC}
C {lab_pin.sym} 640 1020 0 1 {name=l20 lab=n2}
T {cascode of the sink} 680 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 990 0 0 {name=RP w=0.5u l=50u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 960 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} 1040 1020 0 1 {name=l22 lab=VBPC}
T {26 kOhm: 0.13 V across the top sources} 1100 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 990 0 0 {name=MPC l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 990 0 0 {name=l23 lab=VBPC}
C {lab_pin.sym} 1480 990 0 1 {name=l24 lab=p1}
C {lab_pin.sym} 1480 960 0 1 {name=l25 lab=p1}
C {lab_pin.sym} 1480 1020 0 1 {name=l26 lab=VBP}
T {at the density of MPC1} 1520 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1190 0 0 {name=MP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1190 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 220 1190 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 220 1160 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 220 1220 0 1 {name=l30 lab=p1}
T {at the density of the OTA tail} 260 1130 0 0 0.2 0.2 {}
T {VDDH reference legs, 5 uA each} 40 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1530 0 0 {name=MS2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1530 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 220 1530 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=l33 lab=n2a}
C {lab_pin.sym} 220 1560 0 1 {name=l34 lab=VSS}
T {5 uA sink} 260 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1530 0 0 {name=MS2C l=0.5u w=3.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1530 0 0 {name=l35 lab=VBNC}
C {lab_pin.sym} 640 1530 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 640 1500 0 1 {name=l37 lab=n2b}
C {lab_pin.sym} 640 1560 0 1 {name=l38 lab=n2a}
T {cascode of the sink} 680 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1530 0 0 {name=MH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1060 1530 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1060 1500 0 1 {name=l41 lab=VBPC_COL}
C {lab_pin.sym} 1060 1560 0 1 {name=l42 lab=n2b}
T {keeps the VDDH leg off the thin-oxide sink} 1100 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 1530 0 0 {name=RH2 w=0.5u l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 1500 0 1 {name=l43 lab=VBP_COL}
C {lab_pin.sym} 1460 1560 0 1 {name=l44 lab=VBPC_COL}
T {30 kOhm: 0.15 V, source device at 0.3 V VSD} 1520 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1730 0 0 {name=HC2 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1730 0 0 {name=l45 lab=VBPC_COL}
C {lab_pin.sym} 220 1730 0 1 {name=l46 lab=VDDH}
C {lab_pin.sym} 220 1700 0 1 {name=l47 lab=h2}
C {lab_pin.sym} 220 1760 0 1 {name=l48 lab=VBP_COL}
T {unit pair cascode} 260 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1730 0 0 {name=HS2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1730 0 0 {name=l49 lab=VBP_COL}
C {lab_pin.sym} 640 1730 0 1 {name=l50 lab=VDDH}
C {lab_pin.sym} 640 1700 0 1 {name=l51 lab=VDDH}
C {lab_pin.sym} 640 1760 0 1 {name=l52 lab=h2}
T {copy of the column source, 4/4 um} 680 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1730 0 0 {name=MS3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 0 {name=l53 lab=VBN}
C {lab_pin.sym} 1060 1730 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1060 1700 0 1 {name=l55 lab=n3a}
C {lab_pin.sym} 1060 1760 0 1 {name=l56 lab=VSS}
T {5 uA sink} 1100 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1730 0 0 {name=MS3C l=0.5u w=3.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 1730 0 0 {name=l57 lab=VBNC}
C {lab_pin.sym} 1480 1730 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1480 1700 0 1 {name=l59 lab=n3b}
C {lab_pin.sym} 1480 1760 0 1 {name=l60 lab=n3a}
T {cascode of the sink} 1520 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1930 0 0 {name=MH3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1930 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 220 1930 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 220 1900 0 1 {name=l63 lab=VBPC_BUF}
C {lab_pin.sym} 220 1960 0 1 {name=l64 lab=n3b}
T {keeps the VDDH leg off the thin-oxide sink} 260 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 1930 0 0 {name=RH3 w=0.5u l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1900 0 1 {name=l65 lab=VBP_BUF}
C {lab_pin.sym} 620 1960 0 1 {name=l66 lab=VBPC_BUF}
T {30 kOhm: 0.15 V, source device at 0.3 V VSD} 680 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1930 0 0 {name=HC3 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1930 0 0 {name=l67 lab=VBPC_BUF}
C {lab_pin.sym} 1060 1930 0 1 {name=l68 lab=VDDH}
C {lab_pin.sym} 1060 1900 0 1 {name=l69 lab=h3}
C {lab_pin.sym} 1060 1960 0 1 {name=l70 lab=VBP_BUF}
T {unit pair cascode} 1100 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1930 0 0 {name=HS3 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 1930 0 0 {name=l71 lab=VBP_BUF}
C {lab_pin.sym} 1480 1930 0 1 {name=l72 lab=VDDH}
C {lab_pin.sym} 1480 1900 0 1 {name=l73 lab=VDDH}
C {lab_pin.sym} 1480 1960 0 1 {name=l74 lab=h3}
T {unit pair source} 1520 1870 0 0 0.2 0.2 {}
T {reference string} 40 2190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2270 0 0 {name=MP4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2270 0 0 {name=l75 lab=VBP}
C {lab_pin.sym} 220 2270 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 220 2240 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 220 2300 0 1 {name=l78 lab=p4}
T {5 uA into the string} 260 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2270 0 0 {name=MP4C l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 2270 0 0 {name=l79 lab=VBPC}
C {lab_pin.sym} 640 2270 0 1 {name=l80 lab=p4}
C {lab_pin.sym} 640 2240 0 1 {name=l81 lab=p4}
C {lab_pin.sym} 640 2300 0 1 {name=l82 lab=vcmi}
T {cascode} 680 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2270 0 0 {name=RC w=1u l=231u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2240 0 1 {name=l83 lab=vcmi}
C {lab_pin.sym} 1040 2300 0 1 {name=l84 lab=vorefi}
T {60 kOhm, 0.30 V} 1100 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 2270 0 0 {name=RB w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 2240 0 1 {name=l85 lab=vorefi}
C {lab_pin.sym} 1460 2300 0 1 {name=l86 lab=vrefi}
T {10 kOhm, 0.05 V} 1520 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2470 0 0 {name=RA w=1u l=269u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2440 0 1 {name=l87 lab=vrefi}
C {lab_pin.sym} 200 2500 0 1 {name=l88 lab=VSS}
T {70 kOhm, 0.35 V} 260 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 2470 0 0 {name=RF w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2440 0 1 {name=l89 lab=vrefi}
C {lab_pin.sym} 620 2500 0 1 {name=l90 lab=VREF}
T {VREF filter with its decoupling} 680 2410 0 0 0.2 0.2 {}
T {VOREF follower} 40 2730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2810 0 0 {name=OT l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2810 0 0 {name=l91 lab=VBP}
C {lab_pin.sym} 220 2810 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 220 2780 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 220 2840 0 1 {name=l94 lab=o1}
T {follower tail 10 uA: a 1 pF, 0.3 V kick is back within 0.1 mV in 200 ns} 260 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2810 0 0 {name=OA l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 2810 0 0 {name=l95 lab=vorefi}
C {lab_pin.sym} 640 2810 0 1 {name=l96 lab=o1}
C {lab_pin.sym} 640 2780 0 1 {name=l97 lab=o1}
C {lab_pin.sym} 640 2840 0 1 {name=l98 lab=od}
T {pMOS pair for a 0.4 V input, wide for gm near weak inversion} 680 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2810 0 0 {name=OB l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2810 0 0 {name=l99 lab=VOREF}
C {lab_pin.sym} 1060 2810 0 1 {name=l100 lab=o1}
C {lab_pin.sym} 1060 2780 0 1 {name=l101 lab=o1}
C {lab_pin.sym} 1060 2840 0 1 {name=l102 lab=VOREF}
T {unity feedback} 1100 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2810 0 0 {name=ON1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 2810 0 0 {name=l103 lab=od}
C {lab_pin.sym} 1480 2810 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1480 2780 0 1 {name=l105 lab=od}
C {lab_pin.sym} 1480 2840 0 1 {name=l106 lab=VSS}
T {load, long so its VGS is near 0.4 V} 1520 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3010 0 0 {name=ON2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3010 0 0 {name=l107 lab=od}
C {lab_pin.sym} 220 3010 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 220 2980 0 1 {name=l109 lab=VOREF}
C {lab_pin.sym} 220 3040 0 1 {name=l110 lab=VSS}
T {load} 260 2950 0 0 0.2 0.2 {}
T {VCM follower} 40 3270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3350 0 0 {name=CT[7:0] l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3350 0 0 {name=l111 lab=VBN}
C {lab_pin.sym} 220 3350 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 220 3320 0 1 {name=l113 lab=c1}
C {lab_pin.sym} 220 3380 0 1 {name=l114 lab=VSS}
T {follower tail 40 uA: recovers the kick of a C5 track within a 13-cycle gain-16 track} 260 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3350 0 0 {name=CA l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 3350 0 0 {name=l115 lab=vcmi}
C {lab_pin.sym} 640 3350 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 640 3320 0 1 {name=l117 lab=cd}
C {lab_pin.sym} 640 3380 0 1 {name=l118 lab=c1}
T {nMOS pair for a 0.7 V input} 680 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3350 0 0 {name=CB l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3350 0 0 {name=l119 lab=VCM}
C {lab_pin.sym} 1060 3350 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 1060 3320 0 1 {name=l121 lab=VCM}
C {lab_pin.sym} 1060 3380 0 1 {name=l122 lab=c1}
T {unity feedback} 1100 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3350 0 0 {name=CP1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 3350 0 0 {name=l123 lab=cd}
C {lab_pin.sym} 1480 3350 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1480 3320 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1480 3380 0 1 {name=l126 lab=cd}
T {load, wide for 0.38 V across it at 1.08 V} 1520 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3550 0 0 {name=CP2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 3550 0 0 {name=l127 lab=cd}
C {lab_pin.sym} 220 3550 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 220 3520 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 220 3580 0 1 {name=l130 lab=VCM}
T {load} 260 3490 0 0 0.2 0.2 {}
T {decoupling} 40 3810 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 3890 0 0 {name=DR[3:0] model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 200 3860 0 1 {name=l131 lab=VREF}
C {lab_pin.sym} 200 3920 0 1 {name=l132 lab=VSS}
T {VREF decoupling 5.4 pF} 260 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 3890 0 0 {name=DO model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 620 3860 0 1 {name=l133 lab=VOREF}
C {lab_pin.sym} 620 3920 0 1 {name=l134 lab=VSS}
T {VOREF decoupling 1.35 pF: small, so that the follower recovers a kick fast} 680 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 3890 0 0 {name=DC[3:0] model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3860 0 1 {name=l135 lab=VCM}
C {lab_pin.sym} 1040 3920 0 1 {name=l136 lab=VSS}
T {VCM decoupling 5.4 pF: a C5 track or share returns its charge through VCM, and a dip of VCM left at the end of either stays in C5} 1100 3830 0 0 0.2 0.2 {}
