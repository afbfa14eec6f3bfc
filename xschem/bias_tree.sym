v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 140 80 140 {}
L 4 -80 -160 -80 140 {}
L 4 80 -160 80 140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=IREF dir=in}
B 5 97.5 -142.5 102.5 -137.5 {name=VDD dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=VDDH dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=VSS dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=VBN dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=VBNC dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=VBP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VBPC dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VBP_COL dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VBPC_COL dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VBP_BUF dir=out}
B 5 97.5 57.5 102.5 62.5 {name=VBPC_BUF dir=out}
B 5 97.5 77.5 102.5 82.5 {name=VREF dir=out}
B 5 97.5 97.5 102.5 102.5 {name=VOREF dir=out}
B 5 97.5 117.5 102.5 122.5 {name=VCM dir=out}
L 4 -100 -140 -80 -140 {}
T {IREF} -75 -147 0 0 0.2 0.2 {}
L 4 80 -140 100 -140 {}
T {VDD} 75 -147 0 1 0.2 0.2 {}
L 4 80 -120 100 -120 {}
T {VDDH} 75 -127 0 1 0.2 0.2 {}
L 4 80 -100 100 -100 {}
T {VSS} 75 -107 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
T {VBN} 75 -87 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {VBNC} 75 -67 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {VBP} 75 -47 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {VBPC} 75 -27 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {VBP_COL} 75 -7 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {VBPC_COL} 75 13 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {VBP_BUF} 75 33 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {VBPC_BUF} 75 53 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {VREF} 75 73 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {VOREF} 75 93 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
T {VCM} 75 113 0 1 0.2 0.2 {}
T {@symname} -40 145 0 0 0.25 0.25 {}
T {@name} -40 -180 0 0 0.2 0.2 {}
