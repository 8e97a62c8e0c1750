v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIT 8, A HALF} -40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=CA8 model=cap_mim_m3_1 W=2 L=2 MF=128 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 200 -330 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 200 -270 0 0 {name=l2 lab=BA8}
C {capa.sym} 300 -200 0 0 {name=CWA8 value=28f}
C {lab_pin.sym} 300 -230 0 0 {name=l3 lab=BA8}
C {lab_pin.sym} 300 -170 0 0 {name=l4 lab=VSS}
T {bottom plate wiring, estimate 2 fF + 0.2 fF a unit} 320 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 0 0 0 {name=MA8P L=0.35 W=60 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=VREFP}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=VREFP}
C {lab_pin.sym} 200 30 0 0 {name=l7 lab=BA8}
C {lab_pin.sym} 160 0 0 0 {name=l8 lab=GA8}
T {lvt, well on VREFP: 1.0 V of drive settles 128 units to 2 mV in 1.9 ns at ss_cold} 210 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 100 0 0 {name=MA8N L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l9 lab=BA8}
C {lab_pin.sym} 200 100 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 200 130 0 0 {name=l11 lab=VREFN}
C {lab_pin.sym} 160 100 0 0 {name=l12 lab=GA8}
T {full VDD drive, 1.7 ns to 2 mV at ss_cold} 210 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 0 0 0 {name=MA8P2 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 100 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 100 30 0 0 {name=l15 lab=GA8}
C {lab_pin.sym} 60 0 0 0 {name=l16 lab=NA8}
T {drives 200 fF of driver gate} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 100 0 0 {name=MA8N2 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l17 lab=GA8}
C {lab_pin.sym} 100 100 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 100 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 60 100 0 0 {name=l20 lab=NA8}
C {sky130_fd_pr/pfet_01v8.sym} -20 0 0 0 {name=MA8P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 0 0 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l23 lab=NA8}
C {lab_pin.sym} -40 0 0 0 {name=l24 lab=A8}
T {small input stage, keeps the load on the logic low} -60 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 100 0 0 {name=MA8N1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l25 lab=NA8}
C {lab_pin.sym} 0 100 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 0 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -40 100 0 0 {name=l28 lab=A8}
T {BIT 7, A HALF} 360 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CA7 model=cap_mim_m3_1 W=2 L=2 MF=64 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 600 -330 0 0 {name=l31 lab=TOP}
C {lab_pin.sym} 600 -270 0 0 {name=l32 lab=BA7}
C {capa.sym} 700 -200 0 0 {name=CWA7 value=15f}
C {lab_pin.sym} 700 -230 0 0 {name=l33 lab=BA7}
C {lab_pin.sym} 700 -170 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 0 0 0 {name=MA7P L=0.35 W=30 nf=3 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l35 lab=VREFP}
C {lab_pin.sym} 600 0 0 0 {name=l36 lab=VREFP}
C {lab_pin.sym} 600 30 0 0 {name=l37 lab=BA7}
C {lab_pin.sym} 560 0 0 0 {name=l38 lab=GA7}
T {width scales with the half, 0.47 um a unit} 610 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 100 0 0 {name=MA7N L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l39 lab=BA7}
C {lab_pin.sym} 600 100 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 600 130 0 0 {name=l41 lab=VREFN}
C {lab_pin.sym} 560 100 0 0 {name=l42 lab=GA7}
T {half of bit 8} 610 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MA7P2 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 500 30 0 0 {name=l45 lab=GA7}
C {lab_pin.sym} 460 0 0 0 {name=l46 lab=NA7}
T {drives 100 fF} 440 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=MA7N2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l47 lab=GA7}
C {lab_pin.sym} 500 100 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 500 130 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 460 100 0 0 {name=l50 lab=NA7}
C {sky130_fd_pr/pfet_01v8.sym} 380 0 0 0 {name=MA7P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 400 30 0 0 {name=l53 lab=NA7}
C {lab_pin.sym} 360 0 0 0 {name=l54 lab=A7}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 0 {name=MA7N1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l55 lab=NA7}
C {lab_pin.sym} 400 100 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 400 130 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 360 100 0 0 {name=l58 lab=A7}
T {BIT 6, A HALF} 760 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=CA6 model=cap_mim_m3_1 W=2 L=2 MF=32 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 1000 -330 0 0 {name=l61 lab=TOP}
C {lab_pin.sym} 1000 -270 0 0 {name=l62 lab=BA6}
C {capa.sym} 1100 -200 0 0 {name=CWA6 value=8.4f}
C {lab_pin.sym} 1100 -230 0 0 {name=l63 lab=BA6}
C {lab_pin.sym} 1100 -170 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 0 0 0 {name=MA6P L=0.35 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l65 lab=VREFP}
C {lab_pin.sym} 1000 0 0 0 {name=l66 lab=VREFP}
C {lab_pin.sym} 1000 30 0 0 {name=l67 lab=BA6}
C {lab_pin.sym} 960 0 0 0 {name=l68 lab=GA6}
T {0.5 um a unit} 1010 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=MA6N L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l69 lab=BA6}
C {lab_pin.sym} 1000 100 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1000 130 0 0 {name=l71 lab=VREFN}
C {lab_pin.sym} 960 100 0 0 {name=l72 lab=GA6}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MA6P2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 900 0 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 900 30 0 0 {name=l75 lab=GA6}
C {lab_pin.sym} 860 0 0 0 {name=l76 lab=NA6}
T {drives 55 fF} 840 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=MA6N2 L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l77 lab=GA6}
C {lab_pin.sym} 900 100 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 900 130 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 860 100 0 0 {name=l80 lab=NA6}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MA6P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 800 0 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=l83 lab=NA6}
C {lab_pin.sym} 760 0 0 0 {name=l84 lab=A6}
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=MA6N1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l85 lab=NA6}
C {lab_pin.sym} 800 100 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 800 130 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 760 100 0 0 {name=l88 lab=A6}
T {BITS 5 TO 0, A HALVES, DRIVEN STRAIGHT FROM THE LOGIC} 1160 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -300 0 0 {name=CA5 model=cap_mim_m3_1 W=2 L=2 MF=16 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 1400 -330 0 0 {name=l91 lab=TOP}
C {lab_pin.sym} 1400 -270 0 0 {name=l92 lab=BA5}
C {capa.sym} 1500 -200 0 0 {name=CWA5 value=5.2f}
C {lab_pin.sym} 1500 -230 0 0 {name=l93 lab=BA5}
C {lab_pin.sym} 1500 -170 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 0 0 0 {name=MA5P L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l95 lab=VREFP}
C {lab_pin.sym} 1400 0 0 0 {name=l96 lab=VREFP}
C {lab_pin.sym} 1400 30 0 0 {name=l97 lab=BA5}
C {lab_pin.sym} 1360 0 0 0 {name=l98 lab=A5}
T {0.5 um a unit} 1410 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 100 0 0 {name=MA5N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l99 lab=BA5}
C {lab_pin.sym} 1400 100 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 1400 130 0 0 {name=l101 lab=VREFN}
C {lab_pin.sym} 1360 100 0 0 {name=l102 lab=A5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -300 0 0 {name=CA4 model=cap_mim_m3_1 W=2 L=2 MF=8 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 1800 -330 0 0 {name=l111 lab=TOP}
C {lab_pin.sym} 1800 -270 0 0 {name=l112 lab=BA4}
C {capa.sym} 1900 -200 0 0 {name=CWA4 value=3.6f}
C {lab_pin.sym} 1900 -230 0 0 {name=l113 lab=BA4}
C {lab_pin.sym} 1900 -170 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 0 0 0 {name=MA4P L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l115 lab=VREFP}
C {lab_pin.sym} 1800 0 0 0 {name=l116 lab=VREFP}
C {lab_pin.sym} 1800 30 0 0 {name=l117 lab=BA4}
C {lab_pin.sym} 1760 0 0 0 {name=l118 lab=A4}
T {0.5 um a unit} 1810 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 100 0 0 {name=MA4N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 0 {name=l119 lab=BA4}
C {lab_pin.sym} 1800 100 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1800 130 0 0 {name=l121 lab=VREFN}
C {lab_pin.sym} 1760 100 0 0 {name=l122 lab=A4}
T {minimum width} 1810 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -300 0 0 {name=CA3 model=cap_mim_m3_1 W=2 L=2 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 2200 -330 0 0 {name=l131 lab=TOP}
C {lab_pin.sym} 2200 -270 0 0 {name=l132 lab=BA3}
C {capa.sym} 2300 -200 0 0 {name=CWA3 value=2.8f}
C {lab_pin.sym} 2300 -230 0 0 {name=l133 lab=BA3}
C {lab_pin.sym} 2300 -170 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 0 0 0 {name=MA3P L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l135 lab=VREFP}
C {lab_pin.sym} 2200 0 0 0 {name=l136 lab=VREFP}
C {lab_pin.sym} 2200 30 0 0 {name=l137 lab=BA3}
C {lab_pin.sym} 2160 0 0 0 {name=l138 lab=A3}
T {0.5 um a unit} 2210 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 100 0 0 {name=MA3N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 70 0 0 {name=l139 lab=BA3}
C {lab_pin.sym} 2200 100 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 2200 130 0 0 {name=l141 lab=VREFN}
C {lab_pin.sym} 2160 100 0 0 {name=l142 lab=A3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -300 0 0 {name=CA2 model=cap_mim_m3_1 W=2 L=2 MF=2 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 2600 -330 0 0 {name=l151 lab=TOP}
C {lab_pin.sym} 2600 -270 0 0 {name=l152 lab=BA2}
C {capa.sym} 2700 -200 0 0 {name=CWA2 value=2.4f}
C {lab_pin.sym} 2700 -230 0 0 {name=l153 lab=BA2}
C {lab_pin.sym} 2700 -170 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 0 0 0 {name=MA2P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l155 lab=VREFP}
C {lab_pin.sym} 2600 0 0 0 {name=l156 lab=VREFP}
C {lab_pin.sym} 2600 30 0 0 {name=l157 lab=BA2}
C {lab_pin.sym} 2560 0 0 0 {name=l158 lab=A2}
T {0.5 um a unit} 2610 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 100 0 0 {name=MA2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 70 0 0 {name=l159 lab=BA2}
C {lab_pin.sym} 2600 100 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 2600 130 0 0 {name=l161 lab=VREFN}
C {lab_pin.sym} 2560 100 0 0 {name=l162 lab=A2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -300 0 0 {name=CA1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 3000 -330 0 0 {name=l171 lab=TOP}
C {lab_pin.sym} 3000 -270 0 0 {name=l172 lab=BA1}
C {capa.sym} 3100 -200 0 0 {name=CWA1 value=2.2f}
C {lab_pin.sym} 3100 -230 0 0 {name=l173 lab=BA1}
C {lab_pin.sym} 3100 -170 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 0 0 0 {name=MA1P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l175 lab=VREFP}
C {lab_pin.sym} 3000 0 0 0 {name=l176 lab=VREFP}
C {lab_pin.sym} 3000 30 0 0 {name=l177 lab=BA1}
C {lab_pin.sym} 2960 0 0 0 {name=l178 lab=A1}
T {1 um keeps the smallest halves fast} 3010 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 100 0 0 {name=MA1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3000 70 0 0 {name=l179 lab=BA1}
C {lab_pin.sym} 3000 100 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 3000 130 0 0 {name=l181 lab=VREFN}
C {lab_pin.sym} 2960 100 0 0 {name=l182 lab=A1}
T {BIT 0, ONE UNIT, ONE SIDE ONLY} 3160 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -300 0 0 {name=CA0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 3400 -330 0 0 {name=l191 lab=TOP}
C {lab_pin.sym} 3400 -270 0 0 {name=l192 lab=BA0}
C {capa.sym} 3500 -200 0 0 {name=CWA0 value=2.2f}
C {lab_pin.sym} 3500 -230 0 0 {name=l193 lab=BA0}
C {lab_pin.sym} 3500 -170 0 0 {name=l194 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 0 0 0 {name=MA0P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=l195 lab=VREFP}
C {lab_pin.sym} 3400 0 0 0 {name=l196 lab=VREFP}
C {lab_pin.sym} 3400 30 0 0 {name=l197 lab=BA0}
C {lab_pin.sym} 3360 0 0 0 {name=l198 lab=A0}
C {sky130_fd_pr/nfet_01v8.sym} 3380 100 0 0 {name=MA0N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3400 70 0 0 {name=l199 lab=BA0}
C {lab_pin.sym} 3400 100 0 0 {name=l200 lab=VSS}
C {lab_pin.sym} 3400 130 0 0 {name=l201 lab=VREFN}
C {lab_pin.sym} 3360 100 0 0 {name=l202 lab=A0}
T {BIT 8, B HALF} -40 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=CB8 model=cap_mim_m3_1 W=2 L=2 MF=128 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 200 270 0 0 {name=l301 lab=TOP}
C {lab_pin.sym} 200 330 0 0 {name=l302 lab=BB8}
C {capa.sym} 300 400 0 0 {name=CWB8 value=28f}
C {lab_pin.sym} 300 370 0 0 {name=l303 lab=BB8}
C {lab_pin.sym} 300 430 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 600 0 0 {name=MB8P L=0.35 W=60 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l305 lab=VREFP}
C {lab_pin.sym} 200 600 0 0 {name=l306 lab=VREFP}
C {lab_pin.sym} 200 630 0 0 {name=l307 lab=BB8}
C {lab_pin.sym} 160 600 0 0 {name=l308 lab=GB8}
T {same as the A half} 210 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 700 0 0 {name=MB8N L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l309 lab=BB8}
C {lab_pin.sym} 200 700 0 0 {name=l310 lab=VSS}
C {lab_pin.sym} 200 730 0 0 {name=l311 lab=VREFN}
C {lab_pin.sym} 160 700 0 0 {name=l312 lab=GB8}
C {sky130_fd_pr/pfet_01v8.sym} 80 600 0 0 {name=MB8P1 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 100 600 0 0 {name=l314 lab=VDD}
C {lab_pin.sym} 100 630 0 0 {name=l315 lab=GB8}
C {lab_pin.sym} 60 600 0 0 {name=l316 lab=B8}
T {one inversion, so the half rises when B8 does} 40 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 700 0 0 {name=MB8N1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 670 0 0 {name=l317 lab=GB8}
C {lab_pin.sym} 100 700 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} 100 730 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 60 700 0 0 {name=l320 lab=B8}
T {BIT 7, B HALF} 360 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CB7 model=cap_mim_m3_1 W=2 L=2 MF=64 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 600 270 0 0 {name=l331 lab=TOP}
C {lab_pin.sym} 600 330 0 0 {name=l332 lab=BB7}
C {capa.sym} 700 400 0 0 {name=CWB7 value=15f}
C {lab_pin.sym} 700 370 0 0 {name=l333 lab=BB7}
C {lab_pin.sym} 700 430 0 0 {name=l334 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 600 0 0 {name=MB7P L=0.35 W=30 nf=3 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l335 lab=VREFP}
C {lab_pin.sym} 600 600 0 0 {name=l336 lab=VREFP}
C {lab_pin.sym} 600 630 0 0 {name=l337 lab=BB7}
C {lab_pin.sym} 560 600 0 0 {name=l338 lab=GB7}
C {sky130_fd_pr/nfet_01v8.sym} 580 700 0 0 {name=MB7N L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l339 lab=BB7}
C {lab_pin.sym} 600 700 0 0 {name=l340 lab=VSS}
C {lab_pin.sym} 600 730 0 0 {name=l341 lab=VREFN}
C {lab_pin.sym} 560 700 0 0 {name=l342 lab=GB7}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=MB7P1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l343 lab=VDD}
C {lab_pin.sym} 500 600 0 0 {name=l344 lab=VDD}
C {lab_pin.sym} 500 630 0 0 {name=l345 lab=GB7}
C {lab_pin.sym} 460 600 0 0 {name=l346 lab=B7}
C {sky130_fd_pr/nfet_01v8.sym} 480 700 0 0 {name=MB7N1 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l347 lab=GB7}
C {lab_pin.sym} 500 700 0 0 {name=l348 lab=VSS}
C {lab_pin.sym} 500 730 0 0 {name=l349 lab=VSS}
C {lab_pin.sym} 460 700 0 0 {name=l350 lab=B7}
T {BIT 6, B HALF} 760 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=CB6 model=cap_mim_m3_1 W=2 L=2 MF=32 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 1000 270 0 0 {name=l361 lab=TOP}
C {lab_pin.sym} 1000 330 0 0 {name=l362 lab=BB6}
C {capa.sym} 1100 400 0 0 {name=CWB6 value=8.4f}
C {lab_pin.sym} 1100 370 0 0 {name=l363 lab=BB6}
C {lab_pin.sym} 1100 430 0 0 {name=l364 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 600 0 0 {name=MB6P L=0.35 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l365 lab=VREFP}
C {lab_pin.sym} 1000 600 0 0 {name=l366 lab=VREFP}
C {lab_pin.sym} 1000 630 0 0 {name=l367 lab=BB6}
C {lab_pin.sym} 960 600 0 0 {name=l368 lab=GB6}
C {sky130_fd_pr/nfet_01v8.sym} 980 700 0 0 {name=MB6N L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l369 lab=BB6}
C {lab_pin.sym} 1000 700 0 0 {name=l370 lab=VSS}
C {lab_pin.sym} 1000 730 0 0 {name=l371 lab=VREFN}
C {lab_pin.sym} 960 700 0 0 {name=l372 lab=GB6}
C {sky130_fd_pr/pfet_01v8.sym} 880 600 0 0 {name=MB6P1 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l373 lab=VDD}
C {lab_pin.sym} 900 600 0 0 {name=l374 lab=VDD}
C {lab_pin.sym} 900 630 0 0 {name=l375 lab=GB6}
C {lab_pin.sym} 860 600 0 0 {name=l376 lab=B6}
C {sky130_fd_pr/nfet_01v8.sym} 880 700 0 0 {name=MB6N1 L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=l377 lab=GB6}
C {lab_pin.sym} 900 700 0 0 {name=l378 lab=VSS}
C {lab_pin.sym} 900 730 0 0 {name=l379 lab=VSS}
C {lab_pin.sym} 860 700 0 0 {name=l380 lab=B6}
T {BITS 5 TO 1, B HALVES} 1160 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=CB5 model=cap_mim_m3_1 W=2 L=2 MF=16 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 1400 270 0 0 {name=l391 lab=TOP}
C {lab_pin.sym} 1400 330 0 0 {name=l392 lab=BB5}
C {capa.sym} 1500 400 0 0 {name=CWB5 value=5.2f}
C {lab_pin.sym} 1500 370 0 0 {name=l393 lab=BB5}
C {lab_pin.sym} 1500 430 0 0 {name=l394 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 600 0 0 {name=MB5P L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l395 lab=VREFP}
C {lab_pin.sym} 1400 600 0 0 {name=l396 lab=VREFP}
C {lab_pin.sym} 1400 630 0 0 {name=l397 lab=BB5}
C {lab_pin.sym} 1360 600 0 0 {name=l398 lab=GB5}
C {sky130_fd_pr/nfet_01v8.sym} 1380 700 0 0 {name=MB5N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l399 lab=BB5}
C {lab_pin.sym} 1400 700 0 0 {name=l400 lab=VSS}
C {lab_pin.sym} 1400 730 0 0 {name=l401 lab=VREFN}
C {lab_pin.sym} 1360 700 0 0 {name=l402 lab=GB5}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=MB5P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l403 lab=VDD}
C {lab_pin.sym} 1300 600 0 0 {name=l404 lab=VDD}
C {lab_pin.sym} 1300 630 0 0 {name=l405 lab=GB5}
C {lab_pin.sym} 1260 600 0 0 {name=l406 lab=B5}
T {drives 30 fF or less} 1240 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 700 0 0 {name=MB5N1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 670 0 0 {name=l407 lab=GB5}
C {lab_pin.sym} 1300 700 0 0 {name=l408 lab=VSS}
C {lab_pin.sym} 1300 730 0 0 {name=l409 lab=VSS}
C {lab_pin.sym} 1260 700 0 0 {name=l410 lab=B5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CB4 model=cap_mim_m3_1 W=2 L=2 MF=8 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 1800 270 0 0 {name=l411 lab=TOP}
C {lab_pin.sym} 1800 330 0 0 {name=l412 lab=BB4}
C {capa.sym} 1900 400 0 0 {name=CWB4 value=3.6f}
C {lab_pin.sym} 1900 370 0 0 {name=l413 lab=BB4}
C {lab_pin.sym} 1900 430 0 0 {name=l414 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 600 0 0 {name=MB4P L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l415 lab=VREFP}
C {lab_pin.sym} 1800 600 0 0 {name=l416 lab=VREFP}
C {lab_pin.sym} 1800 630 0 0 {name=l417 lab=BB4}
C {lab_pin.sym} 1760 600 0 0 {name=l418 lab=GB4}
C {sky130_fd_pr/nfet_01v8.sym} 1780 700 0 0 {name=MB4N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l419 lab=BB4}
C {lab_pin.sym} 1800 700 0 0 {name=l420 lab=VSS}
C {lab_pin.sym} 1800 730 0 0 {name=l421 lab=VREFN}
C {lab_pin.sym} 1760 700 0 0 {name=l422 lab=GB4}
C {sky130_fd_pr/pfet_01v8.sym} 1680 600 0 0 {name=MB4P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l423 lab=VDD}
C {lab_pin.sym} 1700 600 0 0 {name=l424 lab=VDD}
C {lab_pin.sym} 1700 630 0 0 {name=l425 lab=GB4}
C {lab_pin.sym} 1660 600 0 0 {name=l426 lab=B4}
C {sky130_fd_pr/nfet_01v8.sym} 1680 700 0 0 {name=MB4N1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l427 lab=GB4}
C {lab_pin.sym} 1700 700 0 0 {name=l428 lab=VSS}
C {lab_pin.sym} 1700 730 0 0 {name=l429 lab=VSS}
C {lab_pin.sym} 1660 700 0 0 {name=l430 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 300 0 0 {name=CB3 model=cap_mim_m3_1 W=2 L=2 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 2200 270 0 0 {name=l431 lab=TOP}
C {lab_pin.sym} 2200 330 0 0 {name=l432 lab=BB3}
C {capa.sym} 2300 400 0 0 {name=CWB3 value=2.8f}
C {lab_pin.sym} 2300 370 0 0 {name=l433 lab=BB3}
C {lab_pin.sym} 2300 430 0 0 {name=l434 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 600 0 0 {name=MB3P L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l435 lab=VREFP}
C {lab_pin.sym} 2200 600 0 0 {name=l436 lab=VREFP}
C {lab_pin.sym} 2200 630 0 0 {name=l437 lab=BB3}
C {lab_pin.sym} 2160 600 0 0 {name=l438 lab=GB3}
C {sky130_fd_pr/nfet_01v8.sym} 2180 700 0 0 {name=MB3N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 670 0 0 {name=l439 lab=BB3}
C {lab_pin.sym} 2200 700 0 0 {name=l440 lab=VSS}
C {lab_pin.sym} 2200 730 0 0 {name=l441 lab=VREFN}
C {lab_pin.sym} 2160 700 0 0 {name=l442 lab=GB3}
C {sky130_fd_pr/pfet_01v8.sym} 2080 600 0 0 {name=MB3P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l443 lab=VDD}
C {lab_pin.sym} 2100 600 0 0 {name=l444 lab=VDD}
C {lab_pin.sym} 2100 630 0 0 {name=l445 lab=GB3}
C {lab_pin.sym} 2060 600 0 0 {name=l446 lab=B3}
C {sky130_fd_pr/nfet_01v8.sym} 2080 700 0 0 {name=MB3N1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 670 0 0 {name=l447 lab=GB3}
C {lab_pin.sym} 2100 700 0 0 {name=l448 lab=VSS}
C {lab_pin.sym} 2100 730 0 0 {name=l449 lab=VSS}
C {lab_pin.sym} 2060 700 0 0 {name=l450 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 300 0 0 {name=CB2 model=cap_mim_m3_1 W=2 L=2 MF=2 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 2600 270 0 0 {name=l451 lab=TOP}
C {lab_pin.sym} 2600 330 0 0 {name=l452 lab=BB2}
C {capa.sym} 2700 400 0 0 {name=CWB2 value=2.4f}
C {lab_pin.sym} 2700 370 0 0 {name=l453 lab=BB2}
C {lab_pin.sym} 2700 430 0 0 {name=l454 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 600 0 0 {name=MB2P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 570 0 0 {name=l455 lab=VREFP}
C {lab_pin.sym} 2600 600 0 0 {name=l456 lab=VREFP}
C {lab_pin.sym} 2600 630 0 0 {name=l457 lab=BB2}
C {lab_pin.sym} 2560 600 0 0 {name=l458 lab=GB2}
C {sky130_fd_pr/nfet_01v8.sym} 2580 700 0 0 {name=MB2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 670 0 0 {name=l459 lab=BB2}
C {lab_pin.sym} 2600 700 0 0 {name=l460 lab=VSS}
C {lab_pin.sym} 2600 730 0 0 {name=l461 lab=VREFN}
C {lab_pin.sym} 2560 700 0 0 {name=l462 lab=GB2}
C {sky130_fd_pr/pfet_01v8.sym} 2480 600 0 0 {name=MB2P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 570 0 0 {name=l463 lab=VDD}
C {lab_pin.sym} 2500 600 0 0 {name=l464 lab=VDD}
C {lab_pin.sym} 2500 630 0 0 {name=l465 lab=GB2}
C {lab_pin.sym} 2460 600 0 0 {name=l466 lab=B2}
C {sky130_fd_pr/nfet_01v8.sym} 2480 700 0 0 {name=MB2N1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 670 0 0 {name=l467 lab=GB2}
C {lab_pin.sym} 2500 700 0 0 {name=l468 lab=VSS}
C {lab_pin.sym} 2500 730 0 0 {name=l469 lab=VSS}
C {lab_pin.sym} 2460 700 0 0 {name=l470 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 300 0 0 {name=CB1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 3000 270 0 0 {name=l471 lab=TOP}
C {lab_pin.sym} 3000 330 0 0 {name=l472 lab=BB1}
C {capa.sym} 3100 400 0 0 {name=CWB1 value=2.2f}
C {lab_pin.sym} 3100 370 0 0 {name=l473 lab=BB1}
C {lab_pin.sym} 3100 430 0 0 {name=l474 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 600 0 0 {name=MB1P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l475 lab=VREFP}
C {lab_pin.sym} 3000 600 0 0 {name=l476 lab=VREFP}
C {lab_pin.sym} 3000 630 0 0 {name=l477 lab=BB1}
C {lab_pin.sym} 2960 600 0 0 {name=l478 lab=GB1}
C {sky130_fd_pr/nfet_01v8.sym} 2980 700 0 0 {name=MB1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3000 670 0 0 {name=l479 lab=BB1}
C {lab_pin.sym} 3000 700 0 0 {name=l480 lab=VSS}
C {lab_pin.sym} 3000 730 0 0 {name=l481 lab=VREFN}
C {lab_pin.sym} 2960 700 0 0 {name=l482 lab=GB1}
C {sky130_fd_pr/pfet_01v8.sym} 2880 600 0 0 {name=MB1P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 570 0 0 {name=l483 lab=VDD}
C {lab_pin.sym} 2900 600 0 0 {name=l484 lab=VDD}
C {lab_pin.sym} 2900 630 0 0 {name=l485 lab=GB1}
C {lab_pin.sym} 2860 600 0 0 {name=l486 lab=B1}
C {sky130_fd_pr/nfet_01v8.sym} 2880 700 0 0 {name=MB1N1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 670 0 0 {name=l487 lab=GB1}
C {lab_pin.sym} 2900 700 0 0 {name=l488 lab=VSS}
C {lab_pin.sym} 2900 730 0 0 {name=l489 lab=VSS}
C {lab_pin.sym} 2860 700 0 0 {name=l490 lab=B1}
T {DUMMY UNIT AND TOP PLATE} 3160 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 300 0 0 {name=CD model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
C {lab_pin.sym} 3400 270 0 0 {name=l501 lab=TOP}
C {lab_pin.sym} 3400 330 0 0 {name=l502 lab=VREFN}
T {makes the array 512 units} 3420 320 0 0 0.15 0.15 {}
C {capa.sym} 3600 300 0 0 {name=CWT value=40f}
C {lab_pin.sym} 3600 270 0 0 {name=l503 lab=TOP}
C {lab_pin.sym} 3600 330 0 0 {name=l504 lab=VSS}
T {top-plate wiring over the array, estimate} 3620 320 0 0 0.15 0.15 {}
T {PORTS} -600 -420 0 0 0.3 0.3 {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=TOP}
C {ipin.sym} -600 -330 0 0 {name=p2 lab=A0}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=A1}
C {ipin.sym} -600 -290 0 0 {name=p4 lab=A2}
C {ipin.sym} -600 -270 0 0 {name=p5 lab=A3}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=A4}
C {ipin.sym} -600 -230 0 0 {name=p7 lab=A5}
C {ipin.sym} -600 -210 0 0 {name=p8 lab=A6}
C {ipin.sym} -600 -190 0 0 {name=p9 lab=A7}
C {ipin.sym} -600 -170 0 0 {name=p10 lab=A8}
C {ipin.sym} -600 -140 0 0 {name=p11 lab=B1}
C {ipin.sym} -600 -120 0 0 {name=p12 lab=B2}
C {ipin.sym} -600 -100 0 0 {name=p13 lab=B3}
C {ipin.sym} -600 -80 0 0 {name=p14 lab=B4}
C {ipin.sym} -600 -60 0 0 {name=p15 lab=B5}
C {ipin.sym} -600 -40 0 0 {name=p16 lab=B6}
C {ipin.sym} -600 -20 0 0 {name=p17 lab=B7}
C {ipin.sym} -600 0 0 0 {name=p18 lab=B8}
C {iopin.sym} -600 30 0 0 {name=p19 lab=VREFP}
C {iopin.sym} -600 50 0 0 {name=p20 lab=VREFN}
C {iopin.sym} -600 70 0 0 {name=p21 lab=VDD}
C {iopin.sym} -600 90 0 0 {name=p22 lab=VSS}
