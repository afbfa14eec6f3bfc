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
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDH dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=COL dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VBPC dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VBP dir=in}
B 5 77.5 17.5 82.5 22.5 {name=HOLD dir=in}
B 5 77.5 37.5 82.5 42.5 {name=HOLD_N dir=in}
T {VDDH} 5 -57 0 0 0.2 0.2 {}
T {COL} 5 45 0 0 0.2 0.2 {}
T {VBPC} -55 -27 0 0 0.2 0.2 {}
T {VBP} -55 13 0 0 0.2 0.2 {}
T {HOLD} 55 13 0 1 0.2 0.2 {}
T {HOLD_N} 55 33 0 1 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
