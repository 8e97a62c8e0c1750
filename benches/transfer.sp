* transfer at 15 DC levels, each half an LSB off a code transition
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/bukrin_adc.spice
.include $ROOT/build/logic/sar_logic.spice
.include $ROOT/benches/converter_fixture.spice

* STIMULUS
* 0.125 V is exactly 64 LSB, so the half-LSB offset keeps every level off a transition
.param test_en=0 test_en_end=1 tc9=0 tc8=0 tc7=0 tc6=0 tc5=0 tc4=0 tc3=0 tc2=0 tc1=0 tc0=0
.param lsb={2*vref/1024} first={-0.875+0.5*lsb} step=0.125
vinp vinp_src 0 pwl(0 {vcm+first/2}
+ 270n {vcm+first/2} 271n {vcm+(first+1*step)/2}
+ 520n {vcm+(first+1*step)/2} 521n {vcm+(first+2*step)/2}
+ 770n {vcm+(first+2*step)/2} 771n {vcm+(first+3*step)/2}
+ 1020n {vcm+(first+3*step)/2} 1021n {vcm+(first+4*step)/2}
+ 1270n {vcm+(first+4*step)/2} 1271n {vcm+(first+5*step)/2}
+ 1520n {vcm+(first+5*step)/2} 1521n {vcm+(first+6*step)/2}
+ 1770n {vcm+(first+6*step)/2} 1771n {vcm+(first+7*step)/2}
+ 2020n {vcm+(first+7*step)/2} 2021n {vcm+(first+8*step)/2}
+ 2270n {vcm+(first+8*step)/2} 2271n {vcm+(first+9*step)/2}
+ 2520n {vcm+(first+9*step)/2} 2521n {vcm+(first+10*step)/2}
+ 2770n {vcm+(first+10*step)/2} 2771n {vcm+(first+11*step)/2}
+ 3020n {vcm+(first+11*step)/2} 3021n {vcm+(first+12*step)/2}
+ 3270n {vcm+(first+12*step)/2} 3271n {vcm+(first+13*step)/2}
+ 3520n {vcm+(first+13*step)/2} 3521n {vcm+(first+14*step)/2})
vinn vinn_src 0 pwl(0 {vcm-first/2}
+ 270n {vcm-first/2} 271n {vcm-(first+1*step)/2}
+ 520n {vcm-(first+1*step)/2} 521n {vcm-(first+2*step)/2}
+ 770n {vcm-(first+2*step)/2} 771n {vcm-(first+3*step)/2}
+ 1020n {vcm-(first+3*step)/2} 1021n {vcm-(first+4*step)/2}
+ 1270n {vcm-(first+4*step)/2} 1271n {vcm-(first+5*step)/2}
+ 1520n {vcm-(first+5*step)/2} 1521n {vcm-(first+6*step)/2}
+ 1770n {vcm-(first+6*step)/2} 1771n {vcm-(first+7*step)/2}
+ 2020n {vcm-(first+7*step)/2} 2021n {vcm-(first+8*step)/2}
+ 2270n {vcm-(first+8*step)/2} 2271n {vcm-(first+9*step)/2}
+ 2520n {vcm-(first+9*step)/2} 2521n {vcm-(first+10*step)/2}
+ 2770n {vcm-(first+10*step)/2} 2771n {vcm-(first+11*step)/2}
+ 3020n {vcm-(first+11*step)/2} 3021n {vcm-(first+12*step)/2}
+ 3270n {vcm-(first+12*step)/2} 3271n {vcm-(first+13*step)/2}
+ 3520n {vcm-(first+13*step)/2} 3521n {vcm-(first+14*step)/2})
vstart start_src 0 pulse(0 {vdd} 20n 1n 1n 59n 250n)
vrst_n rst_n_src 0 pwl(0 0 30n 0 31n {vdd})
.save v(start) v(xdut.ready) v(xdut.outp) v(xdut.outn) v(xdut.clkc) v(done)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.option klu trtol=1 bypass=1

.control
set wr_singlescale
set wr_vecnames
tran 1n 3770n 0 2n
wrdata transfer.txt v(start) v(xdut.ready) v(xdut.outp) v(xdut.outn) v(xdut.clkc) v(done)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
