v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {passive CMS averager and subtractor} 40 -1060 0 0 0.4 0.4 {}
T {gates swing 0 to VDDH, every switch body is on VSS} 40 -1010 0 0 0.25 0.25 {}
C {ipin.sym} 60 -940 0 0 {name=p1 lab=IN}
C {opin.sym} 60 -910 0 1 {name=p2 lab=OUT}
C {ipin.sym} 60 -880 0 0 {name=p3 lab=VCM}
C {iopin.sym} 60 -850 0 1 {name=p4 lab=VSS}
C {ipin.sym} 60 -820 0 0 {name=p5 lab=SHIELD}
C {ipin.sym} 60 -790 0 0 {name=p6 lab=S0}
C {ipin.sym} 60 -760 0 0 {name=p7 lab=S1}
C {ipin.sym} 60 -730 0 0 {name=p8 lab=S2}
C {ipin.sym} 60 -700 0 0 {name=p9 lab=S3}
C {ipin.sym} 60 -670 0 0 {name=p10 lab=S4}
C {ipin.sym} 60 -640 0 0 {name=p11 lab=S5}
C {ipin.sym} 60 -610 0 0 {name=p12 lab=S6}
C {ipin.sym} 60 -580 0 0 {name=p13 lab=S7}
C {ipin.sym} 60 -550 0 0 {name=p14 lab=S8}
C {ipin.sym} 60 -520 0 0 {name=p15 lab=S9}
T {bus switches} 300 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -760 0 0 {name=M0 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -760 0 0 {name=l1 lab=S0}
C {lab_pin.sym} 320 -790 0 1 {name=l2 lab=IN}
C {lab_pin.sym} 320 -730 0 1 {name=l3 lab=BUS}
C {lab_pin.sym} 320 -760 0 1 {name=l4 lab=VSS}
T {track 0.6u: settles 1 pF in the 13-cycle track of gain 16} 340 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -760 0 0 {name=M1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -760 0 0 {name=l5 lab=S1}
C {lab_pin.sym} 520 -790 0 1 {name=l6 lab=BUS}
C {lab_pin.sym} 520 -730 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 520 -760 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -760 0 0 {name=M2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -760 0 0 {name=l9 lab=S2}
C {lab_pin.sym} 720 -790 0 1 {name=l10 lab=BUS}
C {lab_pin.sym} 720 -730 0 1 {name=l11 lab=n2}
C {lab_pin.sym} 720 -760 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -760 0 0 {name=M3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -760 0 0 {name=l13 lab=S3}
C {lab_pin.sym} 920 -790 0 1 {name=l14 lab=BUS}
C {lab_pin.sym} 920 -730 0 1 {name=l15 lab=n3}
C {lab_pin.sym} 920 -760 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -760 0 0 {name=M4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -760 0 0 {name=l17 lab=S4}
C {lab_pin.sym} 1120 -790 0 1 {name=l18 lab=BUS}
C {lab_pin.sym} 1120 -730 0 1 {name=l19 lab=n4}
C {lab_pin.sym} 1120 -760 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -760 0 0 {name=M5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -760 0 0 {name=l21 lab=S5}
C {lab_pin.sym} 1320 -790 0 1 {name=l22 lab=BUS}
C {lab_pin.sym} 1320 -730 0 1 {name=l23 lab=n5}
C {lab_pin.sym} 1320 -760 0 1 {name=l24 lab=VSS}
T {holder switches 0.6u: two in series settle a 40 ns share at ss_cold} 540 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -760 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -760 0 0 {name=l25 lab=S8}
C {lab_pin.sym} 1520 -790 0 1 {name=l26 lab=BUS}
C {lab_pin.sym} 1520 -730 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 1520 -760 0 1 {name=l28 lab=VSS}
T {transparent path, minimum: DC sweeps only} 1540 -820 0 0 0.2 0.2 {}
T {holders, 1 pF each (25.8 um square)} 300 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -500 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -530 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 300 -470 0 1 {name=l30 lab=b1}
C {sg13g2_pr/cap_cpara.sym} 380 -520 0 0 {name=CT1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 380 -550 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 380 -490 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 -440 0 0 {name=CB1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 460 -470 0 1 {name=l33 lab=b1}
C {lab_pin.sym} 460 -410 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 540 -500 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -530 0 1 {name=l35 lab=n2}
C {lab_pin.sym} 540 -470 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 620 -520 0 0 {name=CT2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 620 -550 0 1 {name=l37 lab=n2}
C {lab_pin.sym} 620 -490 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 -440 0 0 {name=CB2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 700 -470 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 700 -410 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 -500 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -530 0 1 {name=l41 lab=n3}
C {lab_pin.sym} 780 -470 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 860 -520 0 0 {name=CT3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 860 -550 0 1 {name=l43 lab=n3}
C {lab_pin.sym} 860 -490 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 940 -440 0 0 {name=CB3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 940 -470 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 940 -410 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1020 -500 0 0 {name=C4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l47 lab=n4}
C {lab_pin.sym} 1020 -470 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -520 0 0 {name=CT4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 -550 0 1 {name=l49 lab=n4}
C {lab_pin.sym} 1100 -490 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1180 -440 0 0 {name=CB4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1180 -470 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1180 -410 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1260 -500 0 0 {name=C5 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -530 0 1 {name=l53 lab=n5}
C {lab_pin.sym} 1260 -470 0 1 {name=l54 lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 1340 -520 0 0 {name=CT5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1340 -550 0 1 {name=l55 lab=n5}
C {lab_pin.sym} 1340 -490 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 -440 0 0 {name=CB5 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1420 -470 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 1420 -410 0 1 {name=l58 lab=SHIELD}
T {CT: top plate to substrate, 0.1 % of C} 300 -380 0 0 0.2 0.2 {}
T {CB1 to CB4: bottom plate to substrate, 0.6 % of C, CB2 to CB4 shorted by VSS} 300 -360 0 0 0.2 0.2 {}
T {CB5: C5 bottom plate over a metal shield that follows OUT through the buffer} 300 -340 0 0 0.2 0.2 {}
T {subtraction and output reset} 300 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=M6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l59 lab=S6}
C {lab_pin.sym} 320 -180 0 1 {name=l60 lab=n1}
C {lab_pin.sym} 320 -120 0 1 {name=l61 lab=n5}
C {lab_pin.sym} 320 -150 0 1 {name=l62 lab=VSS}
T {subtraction 0.3u, minimum: its turn-on charge would shift OUT by 1 mV} 340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -150 0 0 {name=M7 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -150 0 0 {name=l63 lab=S7}
C {lab_pin.sym} 720 -180 0 1 {name=l64 lab=OUT}
C {lab_pin.sym} 720 -120 0 1 {name=l65 lab=VCM}
C {lab_pin.sym} 720 -150 0 1 {name=l66 lab=VSS}
T {output reset 0.6u: twice the minimum, so its dummy can be half} 740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -150 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -150 0 0 {name=l67 lab=S9}
C {lab_pin.sym} 1120 -180 0 1 {name=l68 lab=OUT}
C {lab_pin.sym} 1120 -120 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 1120 -150 0 1 {name=l70 lab=VSS}
T {dummy of M7, 0.3u: closes as M7 opens} 1140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 50 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 50 0 0 {name=l71 lab=S7}
C {lab_pin.sym} 320 20 0 1 {name=l72 lab=n1}
C {lab_pin.sym} 320 80 0 1 {name=l73 lab=n1}
C {lab_pin.sym} 320 50 0 1 {name=l74 lab=VSS}
T {dummy of M6, gated by S7: gives C1 the charge that M6 takes two cycles later} 340 -10 0 0 0.2 0.2 {}
T {0.5u also returns the excess that M9 draws from OUT, because M7 opens slowly into a floating OUT} 340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=RB1 w=0.5e-6 l=5.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 1 {name=l75 lab=b1}
C {lab_pin.sym} 700 130 0 1 {name=l76 lab=VSS}
T {C1 bottom plate return, 3.1 kOhm like M7 when on, so that the holders} 740 40 0 0 0.2 0.2 {}
T {that end a mean see the same impedance when their switches open} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 100 0 0 {name=CF model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 1 {name=l77 lab=SHIELD}
C {lab_pin.sym} 1300 130 0 1 {name=l78 lab=n1}
T {gain trim, 6 fF: the shield moves by D, so CF returns what n5 and OUT parasitics take} 1340 40 0 0 0.2 0.2 {}
T {estimated wire loads} 1500 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -500 0 0 {name=CWB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -530 0 1 {name=l79 lab=BUS}
C {lab_pin.sym} 1500 -470 0 1 {name=l80 lab=VSS}
T {share bus past five holders, 0.5 % of C} 1500 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1620 -500 0 0 {name=CWI model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l81 lab=IN}
C {lab_pin.sym} 1620 -470 0 1 {name=l82 lab=VSS}
T {input} 1500 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1740 -500 0 0 {name=CW1 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1740 -530 0 1 {name=l83 lab=n1}
C {lab_pin.sym} 1740 -470 0 1 {name=l84 lab=VSS}
T {n1 carries the route to M6} 1500 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1860 -500 0 0 {name=CW2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1860 -530 0 1 {name=l85 lab=n2}
C {lab_pin.sym} 1860 -470 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 -300 0 0 {name=CW3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l87 lab=n3}
C {lab_pin.sym} 1500 -270 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 -300 0 0 {name=CW4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l89 lab=n4}
C {lab_pin.sym} 1620 -270 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1740 -300 0 0 {name=CW5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1740 -330 0 1 {name=l91 lab=n5}
C {lab_pin.sym} 1740 -270 0 1 {name=l92 lab=SHIELD}
T {n5 moves with D, so it runs over the shield} 1500 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1860 -300 0 0 {name=CWO model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1860 -330 0 1 {name=l93 lab=OUT}
C {lab_pin.sym} 1860 -270 0 1 {name=l94 lab=SHIELD}
T {OUT to the buffer runs over the shield} 1500 -90 0 0 0.2 0.2 {}
