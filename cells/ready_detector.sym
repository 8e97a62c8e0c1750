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
P 4 5 -80 -20 80 -20 80 140 -80 140 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=OUTP dir=in}
T {OUTP} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=OUTN dir=in}
T {OUTN} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RUN dir=in}
T {RUN} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=FIRE dir=in}
T {FIRE} -75 54 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=READY dir=out}
T {READY} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=CLKC dir=out}
T {CLKC} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=SETTLED dir=out}
T {SETTLED} 75 34 0 1 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VDD dir=inout}
T {VDD} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VSS dir=inout}
T {VSS} -75 94 0 0 0.2 0.2 {}
T {@symname} -75 -45 0 0 0.3 0.3 {}
T {@name} 75 -45 0 1 0.2 0.2 {}
