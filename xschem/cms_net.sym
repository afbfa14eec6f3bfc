v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -280 80 -280 {}
L 4 -80 280 80 280 {}
L 4 -80 -280 -80 280 {}
L 4 80 -280 80 280 {}
L 4 -100 -240 -80 -240 {}
L 4 -100 -200 -80 -200 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 -100 120 -80 120 {}
L 4 -100 160 -80 160 {}
L 4 -100 200 -80 200 {}
L 4 -100 240 -80 240 {}
L 4 80 -240 100 -240 {}
L 4 0 280 0 300 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=IN dir=in}
B 5 97.5 -242.5 102.5 -237.5 {name=OUT dir=out}
B 5 -102.5 -202.5 -97.5 -197.5 {name=VCM dir=in}
B 5 -2.5 297.5 2.5 302.5 {name=VSS dir=inout}
B 5 -102.5 -162.5 -97.5 -157.5 {name=SHIELD dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=S0 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=S1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=S2 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=S3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=S4 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=S5 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=S6 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=S7 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=S8 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=S9 dir=in}
T {IN} -75 -247 0 0 0.2 0.2 {}
T {VCM} -75 -207 0 0 0.2 0.2 {}
T {SHIELD} -75 -167 0 0 0.2 0.2 {}
T {S0} -75 -127 0 0 0.2 0.2 {}
T {S1} -75 -87 0 0 0.2 0.2 {}
T {S2} -75 -47 0 0 0.2 0.2 {}
T {S3} -75 -7 0 0 0.2 0.2 {}
T {S4} -75 33 0 0 0.2 0.2 {}
T {S5} -75 73 0 0 0.2 0.2 {}
T {S6} -75 113 0 0 0.2 0.2 {}
T {S7} -75 153 0 0 0.2 0.2 {}
T {S8} -75 193 0 0 0.2 0.2 {}
T {S9} -75 233 0 0 0.2 0.2 {}
T {OUT} 75 -247 0 1 0.2 0.2 {}
T {VSS} 5 265 0 0 0.2 0.2 {}
T {@symname} -70 240 0 0 0.25 0.25 {}
T {@name} 85 -295 0 0 0.2 0.2 {}
