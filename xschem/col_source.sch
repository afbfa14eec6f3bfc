v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascoded column current source, 5 uA from VDDH} 40 -420 0 0 0.4 0.4 {}
T {W/L 4/4: low gm at 5 uA for its thermal noise, 16 um^2 for 1/f; about 0.45 V of saturation voltage} 240 -320 0 0 0.25 0.25 {}
T {cascode W/L 8/0.5: about 0.15 V, output resistance for a flat COL level} 240 -200 0 0 0.25 0.25 {}
T {both copy the unit pair that bias_tree mirrors} 240 -180 0 0 0.25 0.25 {}
C {iopin.sym} 60 -360 0 1 {name=p1 lab=VDDH}
C {iopin.sym} 60 -330 0 1 {name=p2 lab=COL}
C {ipin.sym} 60 -300 0 0 {name=p3 lab=VBPC}
C {ipin.sym} 60 -270 0 0 {name=p4 lab=VBP}
C {ipin.sym} 60 -240 0 0 {name=p5 lab=HOLD}
C {ipin.sym} 60 -210 0 0 {name=p6 lab=HOLD_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -300 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -300 0 0 {name=l1 lab=vbh}
C {lab_pin.sym} 240 -330 0 1 {name=l2 lab=VDDH}
C {lab_pin.sym} 240 -270 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 240 -300 0 1 {name=l4 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -180 0 0 {name=M2 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l5 lab=VBPC}
C {lab_pin.sym} 240 -210 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 240 -150 0 1 {name=l7 lab=COL}
C {lab_pin.sym} 240 -180 0 1 {name=l8 lab=VDDH}
C {sg13g2_pr/cap_cpara.sym} 400 -240 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 -270 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 400 -210 0 0 {name=l10 lab=VDDH}
T {wire load between the pair} 420 -250 0 0 0.25 0.25 {}
T {gate held for the line: the bias tree's noise is one constant from autozero on} 240 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 40 0 0 {name=MSH l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 40 0 0 {name=l11 lab=HOLD}
C {lab_pin.sym} 240 10 0 1 {name=l12 lab=VBP}
C {lab_pin.sym} 240 70 0 1 {name=l13 lab=vbh}
C {lab_pin.sym} 240 40 0 1 {name=l14 lab=VDDH}
T {small switch: its junction is the only leak on vbh} 280 30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 420 40 0 0 {name=CHB model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l15 lab=vbh}
C {lab_pin.sym} 420 70 0 1 {name=l16 lab=VDDH}
T {1 pF to VDDH: holds VSG, and its kT/C is one constant over the line} 460 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 160 0 0 {name=MSHD l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 160 0 0 {name=l17 lab=HOLD_N}
C {lab_pin.sym} 240 130 0 1 {name=l18 lab=vbh}
C {lab_pin.sym} 240 190 0 1 {name=l19 lab=vbh}
C {lab_pin.sym} 240 160 0 1 {name=l20 lab=VDDH}
T {half-size dummy in antiphase takes back the switch's channel charge} 280 150 0 0 0.25 0.25 {}
