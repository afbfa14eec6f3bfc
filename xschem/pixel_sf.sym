v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=FD dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=COL dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=SEL dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDH dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {FD} -55 -47 0 0 0.2 0.2 {}
T {COL} 55 -47 0 1 0.2 0.2 {}
T {SEL} -55 -7 0 0 0.2 0.2 {}
T {VDDH} 5 -57 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {@symname} -30 20 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
