v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -900 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -300 -860 0 0 {name=p2 lab=TOP}
C {devices/ipin.sym} -300 -820 0 0 {name=p3 lab=TRACK}
C {devices/opin.sym} -300 -780 0 0 {name=p4 lab=HOLD}
C {devices/iopin.sym} -300 -740 0 0 {name=p7 lab=BST}
C {devices/iopin.sym} -300 -700 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -660 0 0 {name=p6 lab=VSS}
T {SAMPLING SWITCH} 0 -1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -900 0 0 {name=MS
L=0.15
W=12
nf=1
mult=1
ad=3.48 pd=24.58
as=3.48 ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -930 2 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 -900 0 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 120 -870 2 0 {name=l3 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 120 -900 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {W=12: Ron at most 128 ohm at ss_cold and 154 ohm at ss_hot, VIN 0.4 to 1.4 V} 160 -945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -650 0 0 {name=MIN
L=0.15
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -680 2 0 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 -650 0 0 {name=l6 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 120 -620 2 0 {name=l7 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 120 -650 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {W=1: brings the bottom plate to VIN within 1 ns, and loads VIN little at turn-off} 160 -695 0 0 0.2 0.2 {}
T {BOOTSTRAP CAPACITOR} 900 -1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -900 0 0 {name=CB model=cap_mim_m3_1 W=7 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -930 2 0 {name=l9 sig_type=std_logic lab=BST}
C {devices/lab_pin.sym} 1000 -870 2 0 {name=l10 sig_type=std_logic lab=BOT}
T {MIM 7 x 11, about 160 fF: linear and free of bias, so the boost does not change with VIN, and it sits over the switch.
It keeps Ron 15% inside 200 ohm at ss_hot with the boosted well's junction; larger lifts the gate-source peak toward 1.98 V.} 1060 -945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -650 0 0 {name=MCHG
L=0.15
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -680 2 0 {name=l11 sig_type=std_logic lab=BST}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l12 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1020 -620 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -650 2 0 {name=l14 sig_type=std_logic lab=BST}
T {W=1: recharges Cb to VDD well within the 190 ns hold} 1060 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MSW
L=0.15
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -430 2 0 {name=l15 sig_type=std_logic lab=BST}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l16 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 -370 2 0 {name=l17 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1020 -400 2 0 {name=l18 sig_type=std_logic lab=BST}
T {W=2: lifts the switch gate to VIN + VDD in about 0.3 ns} 1060 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -900 0 0 {name=MX
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -930 2 0 {name=l19 sig_type=std_logic lab=BST}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l20 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1820 -870 2 0 {name=l21 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1820 -900 2 0 {name=l22 sig_type=std_logic lab=BST}
T {minimum: only holds X at the boosted node while the gate is low} 1860 -945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -650 0 0 {name=MX1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -680 2 0 {name=l23 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=l24 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1820 -620 2 0 {name=l25 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1820 -650 2 0 {name=l26 sig_type=std_logic lab=VSS}
T {minimum: holds X at the input while the gate is high; the input, not the bottom plate, so that in hold it sees VDD - VIN, not VDD} 1860 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MX2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -430 2 0 {name=l27 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l28 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1820 -370 2 0 {name=l29 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 1820 -400 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {minimum: opens MSW once P has precharged the gate from VDD, through MXC} 1860 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MBOT
L=0.15
W=1.5
nf=1
mult=1
ad=0.435 pd=3.58
as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -430 2 0 {name=l31 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l32 sig_type=std_logic lab=TRACKB}
C {devices/lab_pin.sym} 120 -370 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -400 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {W=1.5: the bottom plate falls with the gate but not ahead of it, which keeps MIN within VDD} 160 -445 0 0 0.2 0.2 {}
T {GATE PULL-DOWN} 0 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MCAS
L=0.15
W=3
nf=1
mult=1
ad=0.87 pd=6.58
as=0.87 ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -130 2 0 {name=l35 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -70 2 0 {name=l37 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 120 -100 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {W=3: wide, so P follows the gate down instead of the pull-down} 160 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MPD
L=0.15
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 120 2 0 {name=l39 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 80 150 0 0 {name=l40 sig_type=std_logic lab=TRACKB}
C {devices/lab_pin.sym} 120 180 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 150 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {W=1: narrow, so P lags the gate and the cascode stays below 1.98 V} 160 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPP
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -130 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l44 sig_type=std_logic lab=TRACKB}
C {devices/lab_pin.sym} 1020 -70 2 0 {name=l45 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1020 -100 2 0 {name=l46 sig_type=std_logic lab=VDD}
T {W=0.84: P at VDD in track precharges the gate from VDD and feeds HOLD a full swing} 1060 -145 0 0 0.2 0.2 {}
T {TRACK INVERTER AND HOLD} 900 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MIP
L=0.15
W=1.5
nf=1
mult=1
ad=0.435 pd=3.58
as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 120 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 150 0 0 {name=l48 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 1020 180 2 0 {name=l49 sig_type=std_logic lab=TRACKB}
C {devices/lab_pin.sym} 1020 150 2 0 {name=l50 sig_type=std_logic lab=VDD}
T {W=1.5: fast TRACKB rise, which starts the sampling edge} 1060 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MIN2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 2 0 {name=l51 sig_type=std_logic lab=TRACKB}
C {devices/lab_pin.sym} 980 400 0 0 {name=l52 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 1020 430 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 400 2 0 {name=l54 sig_type=std_logic lab=VSS}
T {L=0.5: slow TRACKB fall keeps the bottom plate grounded while the gate starts to rise} 1060 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MHP
L=0.36
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -130 2 0 {name=l55 sig_type=std_logic lab=TRACKB}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l56 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1820 -70 2 0 {name=l57 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1820 -100 2 0 {name=l58 sig_type=std_logic lab=VDD}
T {L=0.36: weak pull-up, HOLD rises at least 1.8 ns after TRACK falls at ss_hot, and after the gate passes 0.4 V} 1860 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MHN1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 120 2 0 {name=l59 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l60 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 1820 180 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 150 2 0 {name=l62 sig_type=std_logic lab=VSS}
T {minimum: HOLD falls one gate delay after TRACK rises} 1860 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MHN2
L=0.15
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 370 2 0 {name=l63 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l64 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1820 430 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 400 2 0 {name=l66 sig_type=std_logic lab=VSS}
T {W=1: keeps HOLD low until P is near the NMOS threshold} 1860 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 650 0 0 {name=CH model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 620 2 0 {name=l67 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1800 680 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {MIM 2 x 2, about 9 fF: holds HOLD low while P falls and sets part of the HOLD margin} 1860 605 0 0 0.2 0.2 {}
T {X PULL-DOWN CASCODE AND P DUMMY} 2500 -1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -400 0 0 {name=MXC
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -430 2 0 {name=l69 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 -370 2 0 {name=l71 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2620 -400 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {minimum: splits X from the grounded bottom plate at the start of tracking, so MX2 sees VDD - Vt and MXC about Vt} 2660 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 150 0 0 {name=MDUM
L=3
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 120 2 0 {name=l73 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2580 150 0 0 {name=l74 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 2620 180 2 0 {name=l75 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2620 150 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {L=3: its channel forms as TRACK rises and lifts P and the gate by 20 mV or more before TRACKB falls, which would otherwise drive them 20 mV below ground at ff} 2660 105 0 0 0.2 0.2 {}
