v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column amplifier: gain-boosted folded cascode, Cin 64 Cu, Cf Cu or 4 Cu} 40 -60 0 0 0.4 0.4 {}
C {iopin.sym} 60 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 30 0 1 {name=p2 lab=VSS}
C {ipin.sym} 60 60 0 0 {name=p3 lab=IN}
C {opin.sym} 60 90 0 1 {name=p4 lab=OUT}
C {ipin.sym} 60 120 0 0 {name=p5 lab=VREF}
C {ipin.sym} 60 150 0 0 {name=p6 lab=VOREF}
C {ipin.sym} 60 180 0 0 {name=p7 lab=VBP}
C {ipin.sym} 60 210 0 0 {name=p8 lab=VBPC}
C {ipin.sym} 60 240 0 0 {name=p9 lab=VBNC}
C {ipin.sym} 60 270 0 0 {name=p10 lab=VBN}
C {ipin.sym} 60 300 0 0 {name=p11 lab=AZ}
C {ipin.sym} 60 330 0 0 {name=p12 lab=G64}
T {folded cascode} 40 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 560 0 0 {name=MT l=0.5u w=72u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 560 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 220 560 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 220 530 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 590 0 1 {name=l4 lab=tail}
T {tail, 18 x the bias leg density: 90 uA} 260 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 560 0 0 {name=M1 l=0.44u w=66u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 560 0 0 {name=l5 lab=vrh}
C {lab_pin.sym} 640 560 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 640 530 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 640 590 0 1 {name=l8 lab=fl}
T {input pair in its own n-well on tail; W/L of 150 for gm, 29 um^2 a side for 1/f noise; gate on the held VREF} 680 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 560 0 0 {name=M2 l=0.44u w=66u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 560 0 0 {name=l9 lab=X}
C {lab_pin.sym} 1060 560 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 1060 530 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1060 590 0 1 {name=l12 lab=fr}
T {summing-node side of the pair} 1100 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 560 0 0 {name=MN1 l=1u w=48u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 560 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 1480 560 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1480 530 0 1 {name=l15 lab=fl}
C {lab_pin.sym} 1480 590 0 1 {name=l16 lab=VSS}
T {fold sink 60 uA, same density as the bias leg} 1520 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MN2 l=1u w=48u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 760 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 220 760 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 220 730 0 1 {name=l19 lab=fr}
C {lab_pin.sym} 220 790 0 1 {name=l20 lab=VSS}
T {fold sink 60 uA} 260 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 760 0 0 {name=MC1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 760 0 0 {name=l21 lab=VBNC}
C {lab_pin.sym} 640 760 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 640 730 0 1 {name=l23 lab=ol}
C {lab_pin.sym} 640 790 0 1 {name=l24 lab=fl}
T {cascode of the mirror side, 15 uA; wide for a low VGS, which lifts the fold sinks out of triode at 125 C} 680 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 760 0 0 {name=MC2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 760 0 0 {name=l25 lab=gbn}
C {lab_pin.sym} 1060 760 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1060 730 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 1060 790 0 1 {name=l28 lab=fr}
T {output cascode, short to keep the fold pole high; low VGS also keeps Q2 saturated} 1100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 760 0 0 {name=MP1 l=0.75u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 760 0 0 {name=l29 lab=ol}
C {lab_pin.sym} 1480 760 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1480 730 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1480 790 0 1 {name=l32 lab=pl}
T {top mirror, 15 uA per branch; W/L 24 for a Vdsat that fits at 1.08 V, 0.75 um long for 1/f noise} 1520 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 960 0 0 {name=MP2 l=0.75u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 960 0 0 {name=l33 lab=ol}
C {lab_pin.sym} 220 960 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 220 930 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 220 990 0 1 {name=l36 lab=pr}
T {top mirror output side} 260 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 960 0 0 {name=MPC1 l=0.5u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 960 0 0 {name=l37 lab=VBPC}
C {lab_pin.sym} 640 960 0 1 {name=l38 lab=pl}
C {lab_pin.sym} 640 930 0 1 {name=l39 lab=pl}
C {lab_pin.sym} 640 990 0 1 {name=l40 lab=ol}
T {cascode, well on source; 45 um for a low VSG, so MP1 keeps its VSD at 125 C} 680 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 960 0 0 {name=MPC2 l=0.5u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 960 0 0 {name=l41 lab=gbp}
C {lab_pin.sym} 1060 960 0 1 {name=l42 lab=pr}
C {lab_pin.sym} 1060 930 0 1 {name=l43 lab=pr}
C {lab_pin.sym} 1060 990 0 1 {name=l44 lab=OUT}
T {output cascode} 1100 900 0 0 0.2 0.2 {}
T {booster of the nMOS cascode} 40 1220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=QT l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1300 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 220 1300 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 220 1270 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 220 1330 0 1 {name=l48 lab=tbn}
T {booster tail 6.25 uA, so the booster crosses over above the autozero loop at ff_hot} 260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1300 0 0 {name=Q1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1300 0 0 {name=l49 lab=fl}
C {lab_pin.sym} 640 1300 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 640 1270 0 1 {name=l51 lab=tbn}
C {lab_pin.sym} 640 1330 0 1 {name=l52 lab=dan}
T {well on VDD: body effect raises VSG so Q2 stays saturated} 680 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1300 0 0 {name=Q2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1300 0 0 {name=l53 lab=fr}
C {lab_pin.sym} 1060 1300 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1060 1270 0 1 {name=l55 lab=tbn}
C {lab_pin.sym} 1060 1330 0 1 {name=l56 lab=gbn}
T {holds fr at fl} 1100 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1300 0 0 {name=QN1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 1300 0 0 {name=l57 lab=dan}
C {lab_pin.sym} 1480 1300 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1480 1270 0 1 {name=l59 lab=dan}
C {lab_pin.sym} 1480 1330 0 1 {name=l60 lab=VSS}
T {2 um load: booster gain, and the mirror pole above the booster crossover} 1520 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=QN2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1500 0 0 {name=l61 lab=dan}
C {lab_pin.sym} 220 1500 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 220 1470 0 1 {name=l63 lab=gbn}
C {lab_pin.sym} 220 1530 0 1 {name=l64 lab=VSS}
T {load} 260 1440 0 0 0.2 0.2 {}
T {booster of the pMOS cascode} 40 1760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1840 0 0 {name=S1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1840 0 0 {name=l65 lab=pl}
C {lab_pin.sym} 220 1840 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 220 1810 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 220 1870 0 1 {name=l68 lab=spl}
T {level shift down, so R2 keeps its drain above the tail} 260 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1840 0 0 {name=S1T l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1840 0 0 {name=l69 lab=VBN}
C {lab_pin.sym} 640 1840 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 640 1810 0 1 {name=l71 lab=spl}
C {lab_pin.sym} 640 1870 0 1 {name=l72 lab=VSS}
T {follower sink 4 uA, so the level-shift pole sits above the booster crossover} 680 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1840 0 0 {name=S2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1840 0 0 {name=l73 lab=pr}
C {lab_pin.sym} 1060 1840 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1060 1810 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1060 1870 0 1 {name=l76 lab=spr}
T {level shift of pr} 1100 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1840 0 0 {name=S2T l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 1840 0 0 {name=l77 lab=VBN}
C {lab_pin.sym} 1480 1840 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1480 1810 0 1 {name=l79 lab=spr}
C {lab_pin.sym} 1480 1870 0 1 {name=l80 lab=VSS}
T {follower sink 4 uA} 1520 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2040 0 0 {name=RT l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2040 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 220 2040 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 220 2010 0 1 {name=l83 lab=tbp}
C {lab_pin.sym} 220 2070 0 1 {name=l84 lab=VSS}
T {booster tail 5 uA} 260 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2040 0 0 {name=R1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2040 0 0 {name=l85 lab=spl}
C {lab_pin.sym} 640 2040 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 640 2010 0 1 {name=l87 lab=dbp}
C {lab_pin.sym} 640 2070 0 1 {name=l88 lab=tbp}
T {booster pair, holds pr at pl; short and wide for a low VGS, so RT keeps its VDS at ss_cold} 680 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2040 0 0 {name=R2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2040 0 0 {name=l89 lab=spr}
C {lab_pin.sym} 1060 2040 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1060 2010 0 1 {name=l91 lab=gbp}
C {lab_pin.sym} 1060 2070 0 1 {name=l92 lab=tbp}
T {booster pair} 1100 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2040 0 0 {name=RP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 2040 0 0 {name=l93 lab=dbp}
C {lab_pin.sym} 1480 2040 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1480 2010 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1480 2070 0 1 {name=l96 lab=dbp}
T {0.5 um load: mirror pole well above the booster crossover, at some booster gain} 1520 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2240 0 0 {name=RP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2240 0 0 {name=l97 lab=dbp}
C {lab_pin.sym} 220 2240 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 220 2210 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 220 2270 0 1 {name=l100 lab=gbp}
T {0.5 um load} 260 2180 0 0 0.2 0.2 {}
T {AZ and G64 phases} 40 2500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2580 0 0 {name=I1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2580 0 0 {name=l101 lab=AZ}
C {lab_pin.sym} 220 2580 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 220 2550 0 1 {name=l103 lab=azb}
C {lab_pin.sym} 220 2610 0 1 {name=l104 lab=VSS}
T {AZ inverter} 260 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2580 0 0 {name=I1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 2580 0 0 {name=l105 lab=AZ}
C {lab_pin.sym} 640 2580 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 640 2550 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 640 2610 0 1 {name=l108 lab=azb}
T {AZ inverter} 680 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2580 0 0 {name=I2N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2580 0 0 {name=l109 lab=azb}
C {lab_pin.sym} 1060 2580 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1060 2550 0 1 {name=l111 lab=azd}
C {lab_pin.sym} 1060 2610 0 1 {name=l112 lab=VSS}
T {slow inverter: azd follows AZ a few ns late} 1100 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2580 0 0 {name=I2P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 2580 0 0 {name=l113 lab=azb}
C {lab_pin.sym} 1480 2580 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1480 2550 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1480 2610 0 1 {name=l116 lab=azd}
T {slow inverter} 1520 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2780 0 0 {name=CD model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2750 0 1 {name=l117 lab=azd}
C {lab_pin.sym} 200 2810 0 1 {name=l118 lab=VSS}
T {delay load, about 14 fF} 260 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2780 0 0 {name=I3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2780 0 0 {name=l119 lab=azd}
C {lab_pin.sym} 640 2780 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 640 2750 0 1 {name=l121 lab=azdb}
C {lab_pin.sym} 640 2810 0 1 {name=l122 lab=VSS}
T {complement of azd} 680 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2780 0 0 {name=I3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2780 0 0 {name=l123 lab=azd}
C {lab_pin.sym} 1060 2780 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1060 2750 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1060 2810 0 1 {name=l126 lab=azdb}
T {complement of azd} 1100 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2780 0 0 {name=I4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 2780 0 0 {name=l127 lab=G64}
C {lab_pin.sym} 1480 2780 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1480 2750 0 1 {name=l129 lab=g64b}
C {lab_pin.sym} 1480 2810 0 1 {name=l130 lab=VSS}
T {G64 inverter} 1520 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2980 0 0 {name=I4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2980 0 0 {name=l131 lab=G64}
C {lab_pin.sym} 220 2980 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 220 2950 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 220 3010 0 1 {name=l134 lab=g64b}
T {G64 inverter} 260 2920 0 0 0.2 0.2 {}
T {switches} 40 3240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3320 0 0 {name=SAZ l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3320 0 0 {name=l135 lab=AZ}
C {lab_pin.sym} 220 3320 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 220 3290 0 1 {name=l137 lab=X}
C {lab_pin.sym} 220 3350 0 1 {name=l138 lab=tz}
T {autozero T-switch, summing-node half: the twin of SH, so both inject and leak alike; 3 um for the unity-loop phase at ss_cold} 260 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3320 0 0 {name=SR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 3320 0 0 {name=l139 lab=azd}
C {lab_pin.sym} 640 3320 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 640 3290 0 1 {name=l141 lab=F}
C {lab_pin.sym} 640 3350 0 1 {name=l142 lab=VOREF}
T {Cf plate to VOREF, opens after SAZ} 680 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3320 0 0 {name=SFN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3320 0 0 {name=l143 lab=azdb}
C {lab_pin.sym} 1060 3320 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 1060 3290 0 1 {name=l145 lab=F}
C {lab_pin.sym} 1060 3350 0 1 {name=l146 lab=OUT}
T {Cf plate to OUT; wide, as both halves are weak near 0.5 V at ss_cold} 1100 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3320 0 0 {name=SFP l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 3320 0 0 {name=l147 lab=azd}
C {lab_pin.sym} 1480 3320 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 1480 3290 0 1 {name=l149 lab=OUT}
C {lab_pin.sym} 1480 3350 0 1 {name=l150 lab=F}
T {transmission gate} 1520 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3520 0 0 {name=S16N l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3520 0 0 {name=l151 lab=g64b}
C {lab_pin.sym} 220 3520 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 220 3490 0 1 {name=l153 lab=F3}
C {lab_pin.sym} 220 3550 0 1 {name=l154 lab=F}
T {3 Cu join Cf at gain 16} 260 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3520 0 0 {name=S16P l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 3520 0 0 {name=l155 lab=G64}
C {lab_pin.sym} 640 3520 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 640 3490 0 1 {name=l157 lab=F}
C {lab_pin.sym} 640 3550 0 1 {name=l158 lab=F3}
T {transmission gate} 680 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3520 0 0 {name=SC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3520 0 0 {name=l159 lab=AZ}
C {lab_pin.sym} 1060 3520 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 1060 3490 0 1 {name=l161 lab=cc}
C {lab_pin.sym} 1060 3550 0 1 {name=l162 lab=OUT}
T {adds CC to the output load during autozero only} 1100 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3520 0 0 {name=SCR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 3520 0 0 {name=l163 lab=azb}
C {lab_pin.sym} 1480 3520 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 1480 3490 0 1 {name=l165 lab=cc}
C {lab_pin.sym} 1480 3550 0 1 {name=l166 lab=VSS}
T {grounds CC while amplifying, so that no node floats} 1520 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3720 0 0 {name=S64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3720 0 0 {name=l167 lab=G64}
C {lab_pin.sym} 220 3720 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 220 3690 0 1 {name=l169 lab=F3}
C {lab_pin.sym} 220 3750 0 1 {name=l170 lab=VSS}
T {parks the 3 Cu on VSS at gain 64, never on VREF, which it would kick} 260 3660 0 0 0.2 0.2 {}
T {capacitor array, Cu = 41 fF} 40 3980 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 4060 0 0 {name=CI[63:0] model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 200 4030 0 1 {name=l171 lab=X}
C {lab_pin.sym} 200 4090 0 1 {name=l172 lab=IN}
T {Cin = 64 Cu, top plates on the summing node} 260 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 4060 0 0 {name=CF1 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 620 4030 0 1 {name=l173 lab=X}
C {lab_pin.sym} 620 4090 0 1 {name=l174 lab=F}
T {Cf unit, always in} 680 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 4060 0 0 {name=CF3[2:0] model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 4030 0 1 {name=l175 lab=X}
C {lab_pin.sym} 1040 4090 0 1 {name=l176 lab=F3}
T {three more units at gain 16} 1100 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 4060 0 0 {name=CC[31:0] model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 4030 0 1 {name=l177 lab=cc}
C {lab_pin.sym} 1460 4090 0 1 {name=l178 lab=VSS}
T {CC = 32 Cu: phase margin at unity feedback with the bus alone, and the boosters faster than that loop} 1520 4000 0 0 0.2 0.2 {}
T {held reference and autozero T-switch} 40 4800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4880 0 0 {name=SH l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 4880 0 0 {name=l191 lab=AZ}
C {lab_pin.sym} 220 4880 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 220 4850 0 1 {name=l193 lab=VREF}
C {lab_pin.sym} 220 4910 0 1 {name=l194 lab=vrh}
T {samples VREF with autozero; same size and edge as SAZ} 260 4820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 4880 0 0 {name=SAZO l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 4880 0 0 {name=l195 lab=AZ}
C {lab_pin.sym} 640 4880 0 1 {name=l196 lab=VSS}
C {lab_pin.sym} 640 4850 0 1 {name=l197 lab=tz}
C {lab_pin.sym} 640 4910 0 1 {name=l198 lab=OUT}
T {output half of the T-switch, twice as wide to keep the unity-loop resistance} 680 4820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4880 0 0 {name=SAZT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4880 0 0 {name=l199 lab=azdb}
C {lab_pin.sym} 1060 4880 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 1060 4850 0 1 {name=l201 lab=tz}
C {lab_pin.sym} 1060 4910 0 1 {name=l202 lab=VREF}
T {ties the T node to VREF while amplifying, so SAZ sees no drain-source voltage} 1100 4820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 4880 0 0 {name=CH[67:0] model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 4850 0 1 {name=l203 lab=vrh}
C {lab_pin.sym} 1460 4910 0 1 {name=l204 lab=VSS}
T {68 Cu and CHT, as on the summing node, so gate current droops both gates alike} 1520 4820 0 0 0.2 0.2 {}
T {booster compensation} 40 5300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 5380 0 0 {name=CBN model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 200 5350 0 1 {name=l207 lab=gbn}
C {lab_pin.sym} 200 5410 0 1 {name=l208 lab=VSS}
T {sets the nMOS booster's dominant pole below the fold and mirror poles} 260 5320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 5380 0 0 {name=CBP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 620 5350 0 1 {name=l209 lab=gbp}
C {lab_pin.sym} 620 5410 0 1 {name=l210 lab=VDD}
T {same for the pMOS booster, referred to VDD like its cascode's source; 8 um keeps its crossover below the pole of pr} 680 5320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 5380 0 0 {name=CHT model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 5350 0 1 {name=l211 lab=vrh}
C {lab_pin.sym} 1040 5410 0 1 {name=l212 lab=VSS}
T {fixed fraction of a unit on vrh: the 66/0.44 um pair leaks about 130 pA a gate at ff_hot, so vrh must match the extracted summing node within 1 %} 1100 5320 0 0 0.2 0.2 {}
