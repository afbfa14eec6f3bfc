v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDH dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBP_BUF dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VBPC_BUF dir=in}
T {IN} -75 -47 0 0 0.2 0.2 {}
T {VBP_BUF} -75 -7 0 0 0.2 0.2 {}
T {VBPC_BUF} -75 33 0 0 0.2 0.2 {}
T {OUT} 75 -47 0 1 0.2 0.2 {}
T {VDDH} 5 -77 0 0 0.2 0.2 {}
T {VSS} 5 65 0 0 0.2 0.2 {}
T {@symname} -70 40 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
