v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 97.5 -52.5 102.5 -47.5 {name=OUT dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VCM dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VBN dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=CLAMP dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=VDD dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=VSS dir=inout}
L 4 80 -50 100 -50 {}
T {OUT} 75 -57 0 1 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {VCM} -75 -57 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {VBN} -75 -17 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {CLAMP} -75 23 0 0 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {VDD} 75 -77 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {VSS} 75 63 0 1 0.2 0.2 {}
T {@symname} -40 95 0 0 0.25 0.25 {}
T {@name} -40 -110 0 0 0.2 0.2 {}
