v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pMOS follower into the ADC sampling load, n-well on OUT} 40 -560 0 0 0.4 0.4 {}
C {ipin.sym} 60 -480 0 0 {name=p1 lab=IN}
C {opin.sym} 60 -450 0 1 {name=p2 lab=OUT}
C {iopin.sym} 60 -420 0 1 {name=p3 lab=VDDH}
C {iopin.sym} 60 -390 0 1 {name=p4 lab=VSS}
C {ipin.sym} 60 -360 0 0 {name=p5 lab=VBP_BUF}
C {ipin.sym} 60 -330 0 0 {name=p6 lab=VBPC_BUF}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -420 0 0 {name=MS[3:0] l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -420 0 0 {name=l1 lab=VBP_BUF}
C {lab_pin.sym} 320 -450 0 1 {name=l2 lab=VDDH}
C {lab_pin.sym} 320 -390 0 1 {name=l3 lab=mid[3:0]}
C {lab_pin.sym} 320 -420 0 1 {name=l4 lab=VDDH}
T {unit source, 5 uA each, four copies give 20 uA} 360 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MC[3:0] l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l5 lab=VBPC_BUF}
C {lab_pin.sym} 320 -330 0 1 {name=l6 lab=mid[3:0]}
C {lab_pin.sym} 320 -270 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=VDDH}
T {unit cascode, keeps the source impedance far above 1/gm} 360 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -160 0 0 {name=M1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -160 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 320 -190 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 -160 0 1 {name=l12 lab=OUT}
T {follower with its well on OUT, so no body effect (gain 0.994)} 360 -200 0 0 0.25 0.25 {}
T {3u/0.5u gives Vsg near 1.05 V at 20 uA and 0.5 fF of Cgd on the cms output} 360 -180 0 0 0.25 0.25 {}
