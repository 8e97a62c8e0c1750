v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=RUN}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=FIRE}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=READY}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=CLKC}
C {devices/opin.sym} -400 -420 0 0 {name=p7 lab=SETTLED}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=VSS}
T {READY OR GATE} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=M1
L=0.15
W=1.5
nf=1
mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l2 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l3 sig_type=std_logic lab=ready_stack}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {series pull-up, wide enough to end READY within the reset budget} 90 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -530 0 0 {name=M2
L=0.15
W=1.5
nf=1
mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l5 sig_type=std_logic lab=ready_stack}
C {devices/lab_pin.sym} -20 -530 0 0 {name=l6 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l7 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {matched to M1} 90 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=M3
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l9 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l10 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {light load on OUTP} 90 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -310 0 0 {name=M4
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l13 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} -20 -310 0 0 {name=l14 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {light load on OUTN} 90 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -640 0 0 {name=M5
L=0.15
W=1.5
nf=1
mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -640 0 0 {name=l18 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} 720 -610 0 1 {name=l19 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 720 -640 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {drives a few logic inputs} 790 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -530 0 0 {name=M6
L=0.15
W=0.75
nf=1
mult=1
ad=0.2175 as=0.2175 pd=2.08 ps=2.08
nrd=0.3867 nrs=0.3867
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -560 0 1 {name=l21 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 680 -530 0 0 {name=l22 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {half the pull-up width} 790 -540 0 0 0.2 0.2 {}
T {HOLDOFF GATE} 1400 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -640 0 0 {name=M7
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -640 0 0 {name=l26 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} 1420 -610 0 1 {name=l27 sig_type=std_logic lab=holdoff}
C {devices/lab_pin.sym} 1420 -640 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {raises HOLDOFF fast on READY} 1490 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -530 0 0 {name=M8
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -560 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -530 0 0 {name=l30 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l31 sig_type=std_logic lab=holdoff}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {raises HOLDOFF when RUN falls} 1490 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 0 {name=M9
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l33 sig_type=std_logic lab=holdoff}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l34 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l35 sig_type=std_logic lab=holdoff_stack}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {series pull-down, doubled width} 1490 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -310 0 0 {name=M10
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -340 0 1 {name=l37 sig_type=std_logic lab=holdoff_stack}
C {devices/lab_pin.sym} 1380 -310 0 0 {name=l38 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -310 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {matched to M9} 1490 -320 0 0 0.2 0.2 {}
T {SETTLING DELAY} 0 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M11
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l42 sig_type=std_logic lab=holdoff}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l43 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {switch only, R1 sets the charging current} 90 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 40 80 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 50 0 1 {name=l45 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 40 110 0 1 {name=l46 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 20 80 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {sets TD with C1, 0.44 ns per 25 um of length at tt} 130 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M12
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 1 {name=l48 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} -20 220 0 0 {name=l49 sig_type=std_logic lab=holdoff}
C {devices/lab_pin.sym} 20 250 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {empties C1 within a READY pulse} 90 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 340 0 0 {name=C1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 310 0 1 {name=l52 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 40 370 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {timing capacitor, about 14 fF, held fixed} 130 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=M13
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l55 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l56 sig_type=std_logic lab=stretched}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {small, as the slow ramp draws crossbar current} 790 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=M14
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 20 0 1 {name=l58 sig_type=std_logic lab=stretched}
C {devices/lab_pin.sym} 680 50 0 0 {name=l59 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 720 80 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 50 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {minimum, on the slow edge} 790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M15
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 170 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 200 0 0 {name=l63 sig_type=std_logic lab=stretched}
C {devices/lab_pin.sym} 720 230 0 1 {name=l64 sig_type=std_logic lab=SETTLED}
C {devices/lab_pin.sym} 720 200 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {drives a few logic inputs} 790 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 310 0 0 {name=M16
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 280 0 1 {name=l66 sig_type=std_logic lab=SETTLED}
C {devices/lab_pin.sym} 680 310 0 0 {name=l67 sig_type=std_logic lab=stretched}
C {devices/lab_pin.sym} 720 340 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 310 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {half the pull-up width} 790 300 0 0 0.2 0.2 {}
T {CLOCK GATE} 1400 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=M17
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l71 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l72 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {minimum, FIRE is static during a decision} 1490 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 50 0 0 {name=M18
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 20 0 1 {name=l74 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l75 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {matched to M17} 1490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M19
L=0.15
W=1.5
nf=1
mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l79 sig_type=std_logic lab=stretched}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l80 sig_type=std_logic lab=clock_stack}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {series pull-up for the comparator tail and reset gates} 1490 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 310 0 0 {name=M20
L=0.15
W=1.5
nf=1
mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l82 sig_type=std_logic lab=clock_stack}
C {devices/lab_pin.sym} 1380 310 0 0 {name=l83 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 1420 340 0 1 {name=l84 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {matched to M19} 1490 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 420 0 0 {name=M21
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l86 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l87 sig_type=std_logic lab=stretched}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {pulls CLKC down one gate after READY} 1490 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 530 0 0 {name=M22
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l90 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 1380 530 0 0 {name=l91 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 1420 560 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {minimum, FIRE falls outside a decision} 1490 520 0 0 0.2 0.2 {}
