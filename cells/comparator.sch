v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=VSS}
T {LATCH AND RESET} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -640 0 0 {name=M11
L=0.35
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l2 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l3 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {low Vt and wide so the balanced latch sits high enough to keep the input pair saturated} 90 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -640 0 0 {name=M12
L=0.35
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -640 0 0 {name=l6 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 720 -610 0 1 {name=l7 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 720 -640 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {matched to M11} 790 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -480 0 0 {name=M9
L=0.3
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l9 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l10 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l11 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {low Vt for headroom, 4/0.3 keeps its offset share near 1 mV} 90 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -480 0 0 {name=M10
L=0.3
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -510 0 1 {name=l13 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 680 -480 0 0 {name=l14 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l15 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matched to M9} 790 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -640 0 0 {name=M13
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
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -640 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 -610 0 1 {name=l19 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1420 -640 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {resets a discharged latch node within the 1.4 ns READY and reset budget at ss_cold} 1490 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -480 0 0 {name=M14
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
C {devices/lab_pin.sym} 1420 -510 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -480 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l23 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {matched to M13} 1490 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -640 0 0 {name=M15
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -640 0 0 {name=l26 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2120 -610 0 1 {name=l27 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 2120 -640 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {small, as it only recharges the integration node and loads the clock} 2190 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -480 0 0 {name=M16
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -510 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -480 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2120 -450 0 1 {name=l31 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 2120 -480 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {matched to M15} 2190 -490 0 0 0.2 0.2 {}
T {INPUT PAIR} 0 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=M1
L=0.5
W=5
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l33 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l34 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {one of four fingers a side, 20 um2 of gate for an offset sigma near 2 mV} 90 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -280 0 0 {name=M5
L=0.5
W=5
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l37 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 680 -280 0 0 {name=l38 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {finger of INN, own mismatch draw} 790 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -170 0 0 {name=M2
L=0.5
W=5
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l41 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} -20 -170 0 0 {name=l42 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {finger of INP} 90 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -170 0 0 {name=M6
L=0.5
W=5
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l45 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 680 -170 0 0 {name=l46 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {finger of INN} 790 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M3
L=0.5
W=5
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l49 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l50 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {finger of INP} 90 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=M7
L=0.5
W=5
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l53 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l54 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {finger of INN} 790 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M4
L=0.5
W=5
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 20 0 1 {name=l57 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} -20 50 0 0 {name=l58 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 80 0 1 {name=l59 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 50 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {finger of INP} 90 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=M8
L=0.5
W=5
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 20 0 1 {name=l61 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 680 50 0 0 {name=l62 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 80 0 1 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 50 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {finger of INN} 790 40 0 0 0.2 0.2 {}
T {TAIL SWITCH} 0 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M0
L=0.5
W=0.7
nf=1
mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98
nrd=0.4143 nrs=0.4143
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l65 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 260 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 290 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {narrow and long to hold the pair in weak inversion during evaluation} 90 250 0 0 0.2 0.2 {}
T {OUTPUT INVERTERS} 1400 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -280 0 0 {name=M17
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
C {devices/lab_pin.sym} 1420 -310 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=l70 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l71 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {drives ten flip-flop clock pins, the ready detector and wire} 1490 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -170 0 0 {name=M18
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
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l73 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1380 -170 0 0 {name=l74 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1420 -140 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {half the pull-up width, pulls OUTP low at reset} 1490 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -280 0 0 {name=M19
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
C {devices/lab_pin.sym} 2120 -310 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -280 0 0 {name=l78 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l79 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2120 -280 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {matched to M17} 2190 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -170 0 0 {name=M20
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
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l81 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2080 -170 0 0 {name=l82 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 2120 -140 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {matched to M18} 2190 -180 0 0 0.2 0.2 {}
