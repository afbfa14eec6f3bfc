v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {in-pixel pMOS follower, n-well on VDDH} 40 -360 0 0 0.4 0.4 {}
T {4 um^2, the pixel limit, for 1/f noise; short for gm, so that its own and the column source's thermal noise stay small at COL} 240 -250 0 0 0.25 0.25 {}
T {row select: pMOS, SEL low selects, passes COL near 2.2 V; 4 um wide because its channel noise reaches COL unattenuated} 440 -320 0 0 0.25 0.25 {}
C {ipin.sym} 60 -300 0 0 {name=p1 lab=FD}
C {iopin.sym} 60 -270 0 1 {name=p2 lab=COL}
C {ipin.sym} 60 -240 0 0 {name=p3 lab=SEL}
C {iopin.sym} 60 -210 0 1 {name=p4 lab=VDDH}
C {iopin.sym} 60 -180 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -200 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -200 0 0 {name=l1 lab=FD}
C {lab_pin.sym} 240 -170 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 240 -230 0 1 {name=l3 lab=src}
C {lab_pin.sym} 240 -200 0 1 {name=l4 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -260 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -260 0 0 {name=l5 lab=SEL}
C {lab_pin.sym} 440 -230 0 1 {name=l6 lab=src}
C {lab_pin.sym} 440 -290 0 1 {name=l7 lab=COL}
C {lab_pin.sym} 440 -260 0 1 {name=l8 lab=VDDH}
