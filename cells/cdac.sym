v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
B 5 97.5 -2.5 102.5 2.5 {name=TOP dir=inout}
B 5 -102.5 -182.5 -97.5 -177.5 {name=A0 dir=in}
B 5 -102.5 -162.5 -97.5 -157.5 {name=A1 dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=A2 dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=A3 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=A4 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=A5 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=A6 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=A7 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A8 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=B1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=B2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=B3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=B4 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=B5 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=B6 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=B7 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=B8 dir=in}
B 5 -42.5 -222.5 -37.5 -217.5 {name=VREFP dir=inout}
B 5 -2.5 -222.5 2.5 -217.5 {name=VREFN dir=inout}
B 5 37.5 -222.5 42.5 -217.5 {name=VDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
L 7 80 0 100 0 {}
L 7 -100 -180 -80 -180 {}
L 7 -100 -160 -80 -160 {}
L 7 -100 -140 -80 -140 {}
L 7 -100 -120 -80 -120 {}
L 7 -100 -100 -80 -100 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 -100 60 -80 60 {}
L 7 -100 80 -80 80 {}
L 7 -100 100 -80 100 {}
L 7 -100 120 -80 120 {}
L 7 -100 140 -80 140 {}
L 7 -100 160 -80 160 {}
L 7 -40 -220 -40 -200 {}
L 7 0 -220 0 -200 {}
L 7 40 -220 40 -200 {}
L 7 0 200 0 220 {}
T {TOP} 75 -6 0 1 0.2 0.2 {}
T {A0} -75 -186 0 0 0.2 0.2 {}
T {A1} -75 -166 0 0 0.2 0.2 {}
T {A2} -75 -146 0 0 0.2 0.2 {}
T {A3} -75 -126 0 0 0.2 0.2 {}
T {A4} -75 -106 0 0 0.2 0.2 {}
T {A5} -75 -86 0 0 0.2 0.2 {}
T {A6} -75 -66 0 0 0.2 0.2 {}
T {A7} -75 -46 0 0 0.2 0.2 {}
T {A8} -75 -26 0 0 0.2 0.2 {}
T {B1} -75 14 0 0 0.2 0.2 {}
T {B2} -75 34 0 0 0.2 0.2 {}
T {B3} -75 54 0 0 0.2 0.2 {}
T {B4} -75 74 0 0 0.2 0.2 {}
T {B5} -75 94 0 0 0.2 0.2 {}
T {B6} -75 114 0 0 0.2 0.2 {}
T {B7} -75 134 0 0 0.2 0.2 {}
T {B8} -75 154 0 0 0.2 0.2 {}
T {VREFP} -44 -195 1 0 0.15 0.15 {}
T {VREFN} -4 -195 1 0 0.15 0.15 {}
T {VDD} 36 -195 1 0 0.15 0.15 {}
T {VSS} 4 180 0 0 0.15 0.15 {}
T {@symname} -60 -240 0 0 0.25 0.25 {}
T {@name} 20 -240 0 0 0.25 0.25 {}
