v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -60 {}
L 4 60 -80 60 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VIN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=TOP dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=TRACK dir=in}
B 5 97.5 17.5 102.5 22.5 {name=HOLD dir=out}
B 5 57.5 -82.5 62.5 -77.5 {name=BST dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {VIN} -75 -27 0 0 0.15 0.15 {}
T {TOP} 75 -27 0 1 0.15 0.15 {}
T {TRACK} -75 13 0 0 0.15 0.15 {}
T {HOLD} 75 13 0 1 0.15 0.15 {}
T {BST} 55 -57 0 1 0.15 0.15 {}
T {VDD} 5 -57 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
